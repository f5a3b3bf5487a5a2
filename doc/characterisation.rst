==================================
paperpad kit characterisation
==================================

1. Devices and grid
===================

``paperpad characterise --kit KIT`` sweeps the devices of each kit and writes one IC table a device, kits/KIT/ic_MODEL.csv, and one summary a kit, kits/KIT/summary.csv. On SKY130 the devices are nfet_01v8 and pfet_01v8 from the combined sky130.lib.spice. On SG13G2 they are the thin-oxide sg13_lv_nmos and sg13_lv_pmos from cornerMOSlv.lib and the thick-oxide sg13_hv_nmos and sg13_hv_pmos from cornerMOShv.lib, which ngspice loads through the kit's own .spiceinit with PDK set to ihp-sg13g2. The three corners of the tables are taken with their supply and temperature from signoff/opamp_KIT.limits.toml.

The table below gives the grid. Every sweep runs the gate from -0.2 V to the corner's supply in 5 mV steps, with the source grounded and VDS and VSB as magnitudes.

================  ==================================================  ==================================================
Axis              SKY130                                              SG13G2
================  ==================================================  ==================================================
L um              0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 16               lv: 0.13, 0.18, 0.25, 0.5, 1, 2, 4, 8, 16
                                                                      hv_nmos: 0.45, 0.5, 1, 2, 4, 8
                                                                      hv_pmos: 0.4, 0.5, 1, 2, 4, 8
Finger width um   0.42 (kit minimum), 1, 2                            0.3 (kit minimum), 1, 2
                  10 on nfet_01v8 at L 0.15 only                      10 on hv_pmos at L 0.4 only
VDS               0.2 V, half the supply, the supply, at VSB 0        the same
VSB               0.2, 0.45 and 0.9 V at VDS of half the supply       0.15, 0.3 and 0.6 V at VDS of half the supply
Corners           tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),          tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
                  ff_hot (1.62 V, 85 C)                               ff_hot (1.08 V, 85 C)
================  ==================================================  ==================================================

The 1 um and 2 um fingers are the unit fingers of the op-amp. The 10 um finger is that of the drivers' upper devices (MN8 on SKY130, MP8 on SG13G2), which run to several thousand um, so that such a device can be drawn in a fifth of the instances. It is swept at the driver's length only, because over the whole length grid it would take the nfet_01v8 table past the 3,000,000 bytes that a table file may hold. VSB is swept on one fixed grid at every corner and every finger width, including the kit's minimum, so that a device read at the VSB of its tt operating point is also found at ss_cold and ff_hot. The earlier grid took VSB at half of each corner's own supply and on the unit fingers only, and refused such lookups. The thick-oxide devices start at the shortest L that their layout rules allow, and a longer device than 8 um is a series stack of characterised ones.

Each device, corner and L is one ngspice deck of 18 instances on a shared gate, followed by its mismatch run, both in their own folders with one thread. At the driver's length the 10 um finger is swept in a second deck of 6 instances. It is kept out of the first deck, because on the shared gate it changed the Newton steps of the other instances, and weak-inversion rows of sg13_hv_pmos at L 0.4 um moved in the fourth digit. One worker runs the sweeps, reads each waveform file once, fits every instance and runs the mismatch deck, so the main process only gathers rows. The runs that wrote the tables committed at commit 1754b24 took 71 s for the 54 SKY130 decks (972 swept instances) and 21 s for the 90 SG13G2 decks (1620 swept instances), with 8 workers on an 8-core machine.

The tables with the 10 um finger were written by ``paperpad characterise --kit sky130 --workers 4`` and ``paperpad characterise --kit sg13g2 --workers 4`` at commit e4d5648, in 137 s (990 swept instances) and 35 s (1638 swept instances) on an 8-core machine shared with other runs. Every row of every other finger and length is the same to the last digit as at commit 1754b24, apart from one value that the run at commit bdaf0bf, before the change, also wrote differently. That value is VGS at IC 0.01 of sg13_lv_nmos at ff_hot, L 1 um, W 2 um, VSB 0.15 V (4.051e-11 V committed, 1.204e-11 V written), which is 0 V within the sweep's resolution, so ic_sg13_lv_nmos.csv was left as committed. The table below gives the size of each file, which must stay under 3,000,000 bytes.

==========================================  ==========  ========================
File                                        Bytes       Rows added
==========================================  ==========  ========================
kits/sky130/ic_sky130_fd_pr__nfet_01v8.csv  2,337,693   906
kits/sky130/ic_sky130_fd_pr__pfet_01v8.csv  2,090,688   none
kits/sky130/summary.csv                     109,271     18
kits/sg13g2/ic_sg13_lv_nmos.csv             2,001,272   none
kits/sg13g2/ic_sg13_lv_pmos.csv             2,007,554   none
kits/sg13g2/ic_sg13_hv_nmos.csv             1,273,160   none
kits/sg13g2/ic_sg13_hv_pmos.csv             1,281,189   852
kits/sg13g2/summary.csv                     162,058     18
==========================================  ==========  ========================

2. Extraction
=============

Each swept instance keeps the part of its sweep above the leakage floor (where the slope of log ID has fallen under half its peak) and below any point where ID stops rising. The drain current is normalised to IC = ID / (I0 W/L), and the table holds VGS, gm/ID, gds/ID and Cgg/(W L) at 10 points a decade from IC 0.001 to 100, within the part that the sweep reached.

n and I0 are fitted together, by least squares, to the EKV form of gm/ID against IC over IC 0.01 to 10. n_peak, 1 / (UT max gm/ID), is stored beside it. On the SKY130 pfet_01v8 the edge device gives a hump in gm/ID near 10 pA, so n_peak is about 1.37 at L 1 um while the currents in use follow n of about 1.9. On SG13G2 the fitted n lies about 10% under n_peak. The EKV form does not follow the PSP model's gm/ID exactly between IC 0.01 and 10, and the fit trades n against I0. The rms of the fit's log error in gm/ID is at most 5.6% on SG13G2 (sg13_hv_nmos) and 12.6% on SKY130, where the short pfet_01v8 fits worst. VT is VGS at IC = ln(2)^2.

The Pelgrom coefficient comes from 200 mismatch samples of each finger width at each length and corner (seed 20261225), at VGS of IC 1 and VDS of half the supply. It is the spread of ln ID over gm/ID, times the root of the gate area. Both kits give the same coefficient at every corner, because their mismatch models do not depend on the process corner. The 10 um finger is a fourth group of 200 samples in the same mismatch deck, so its summary rows carry a coefficient of their own, as those of the other fingers do. Adding the group left the coefficients of the other fingers unchanged. ``paperpad study`` bounds the mismatch of the load by the largest tt coefficient of the load's model, and leaves the 10 um finger out of it, because no load is drawn in that finger.

3. Figures
==========

The table gives the summary rows at a 2 um finger, L 1 um, VDS of half the supply and VSB 0, from the tables committed at commit 1754b24.

=======  ==========  =======  ======  ======  ======  =======  ===========
Kit      Device      Corner   n       n_peak  I0 nA   VT V     AVT mV um
=======  ==========  =======  ======  ======  ======  =======  ===========
SKY130   nfet_01v8   tt       1.421   1.379   724     0.599    4.03
SKY130   nfet_01v8   ss_cold  1.580   1.388   725     0.666    4.03
SKY130   nfet_01v8   ff_hot   1.362   1.375   803     0.550    4.03
SKY130   pfet_01v8   tt       1.884   1.368   373     1.006    6.00
SKY130   pfet_01v8   ss_cold  1.960   1.538   303     1.123    6.00
SKY130   pfet_01v8   ff_hot   1.754   1.312   394     0.896    6.00
SG13G2   lv_nmos     tt       1.119   1.229   465     0.225    3.77
SG13G2   lv_nmos     ss_cold  1.107   1.208   376     0.319    3.77
SG13G2   lv_nmos     ff_hot   1.123   1.238   498     0.136    3.78
SG13G2   lv_pmos     tt       1.103   1.224   126     0.334    2.14
SG13G2   lv_pmos     ss_cold  1.079   1.185   91      0.414    2.14
SG13G2   lv_pmos     ff_hot   1.122   1.253   161     0.248    2.14
SG13G2   hv_nmos     tt       1.204   1.337   178     0.589    6.82
SG13G2   hv_nmos     ss_cold  1.182   1.301   124     0.680    6.83
SG13G2   hv_nmos     ff_hot   1.230   1.369   221     0.495    6.82
SG13G2   hv_pmos     tt       1.390   1.542   71      0.615    4.43
SG13G2   hv_pmos     ss_cold  1.373   1.505   50      0.738    4.43
SG13G2   hv_pmos     ff_hot   1.411   1.573   89      0.494    4.43
=======  ==========  =======  ======  ======  ======  =======  ===========

At tt the VT of the thick-oxide devices lies about 0.36 V (NMOS) and 0.28 V (PMOS) above that of their thin-oxide twins, and their AVT is 1.8 (NMOS) and 2.1 (PMOS) times as large.

The intrinsic gain in weak inversion is where the two oxides differ most on SG13G2. The table gives gm/gds at IC 0.1, tt, a 2 um finger, VDS 0.6 V and VSB 0, as printed by ``test_weak_inversion_gain_of_the_sg13g2_devices`` in ``make test`` at commit 1754b24.

==============  ==========  ==========
Device          L 1 um      L 4 um
==============  ==========  ==========
sg13_lv_nmos    40          59
sg13_hv_nmos    155         864
sg13_lv_pmos    1214        3230
sg13_hv_pmos    896         4225
==============  ==========  ==========

The table gives the summary rows of the 10 um and 2 um fingers at the driver's length at tt, VDS of half the supply and VSB 0, with Cgg/(W L) at IC 1, as printed by ``test_gate_capacitance_of_the_wide_finger_against_the_unit_finger`` at commit ed19096.

=======  ==========  ======  ======  ======  ======  =======  ===========  ==========
Kit      Device      L um    W um    n       I0 nA   VT V     AVT mV um    Cgg fF/um2
=======  ==========  ======  ======  ======  ======  =======  ===========  ==========
SKY130   nfet_01v8   0.15    2       1.513   668     0.669    6.26         4.404
SKY130   nfet_01v8   0.15    10      1.416   526     0.626    4.92         4.320
SG13G2   hv_pmos     0.4     2       1.347   70      0.563    4.59         2.108
SG13G2   hv_pmos     0.4     10      1.345   65      0.564    5.45         2.078
=======  ==========  ======  ======  ======  ======  =======  ===========  ==========

I0 of the 10 um finger lies 21% under that of the 2 um finger on nfet_01v8 and 7% under it on sg13_hv_pmos, so a driver drawn in 10 um fingers must be sized from the 10 um rows. Cgg per um2 of the 10 um finger lies 1.9% (nfet_01v8) and 1.4% (sg13_hv_pmos) under that of the 2 um finger.

doc/plots/ holds gm/ID against IC and ID/(W/L) against VGS for each device and corner at L from the device's shortest to its longest, written by ``paperpad plot --kit KIT``.

4. Lookups
==========

paperpad/tables.py reads the tables for sizing and takes a device by its model name, so a design can mix thin and thick oxide. It gives the width for a current and IC, and VGS, gm, gds and Cgg at a bias point. The finger width must be a swept value. The 10 um finger is swept at one length, so it is refused at any other L, including one between that length and the next. L is blended in log L between the two neighbouring swept lengths, and an L under the model's minimum is refused with the device named. VDS is blended linearly between swept values. VSB adds the shift, taken at half the supply, between the two neighbouring grid values along sqrt(0.8 V + VSB), the square-root law of the body effect. A straight line in VSB gave 17.7% and 17.6% more current than ngspice on MP1 and MN8 of the op-amp at tt in an earlier grid. A request outside the swept range of any axis fails and names the axis and value.

``paperpad size --kit KIT`` reads I0 at tt at each device's own VDS and VSB, given in designs/opamp_KIT.toml, and mirror outputs at their diode's VDS. Rebuilt from the tables of commit 1754b24, where a VSB off the old grid is now read between grid values, four devices moved. SKY130 MN8 went from 85 to 86 fingers, SG13G2 MN2 and MN4 from 10 to 11, and SG13G2 MP8 from 274 to 276. Every other size stayed as committed.

The committed designs draw MN8 (SKY130) and MP8 (SG13G2) in 2 um fingers. Rebuilt from the tables of commit 6ce05c1, which hold the 10 um finger, every netlist and bench parameter file stayed as committed. ``paperpad study`` draws the driver's upper device in the widest finger that the tables hold at its length, which is now 10 um on both kits.

5. Tests against ngspice
========================

The tests re-simulate only the points below, never the full sweep. The table gives the worst relative error of ID and gm over the points of each test, from ``make test`` at commit 1754b24, and for the 10 um points from ``pytest tests/test_predict.py`` at commit ed19096, where the other prediction points gave the same worst errors.

=================================================  ==========================================  ===========
Test                                               Points                                      Worst error
=================================================  ==========================================  ===========
Prediction, SKY130                                 3 points (IC 0.03, 1, 20 at tt) at 3        0.8%
                                                   corners
Prediction, SG13G2 thin oxide                      3 points (IC 0.08, 1, 15 at tt) at 3        0.5%
                                                   corners
Prediction, SG13G2 thick oxide                     3 points (IC 0.09, 1, 15 at tt) on both     0.6%
                                                   hv devices at 3 corners
Prediction, 10 um finger, SKY130                   nfet_01v8, L 0.15 um, 2 fingers, IC 3 at    0.24% (ID,
                                                   tt, VDS of half the supply, VSB 0.2 V, at   ff_hot)
                                                   3 corners
Prediction, 10 um finger, SG13G2                   sg13_hv_pmos, L 0.4 um, 2 fingers, IC 3 at  0.23% (gm,
                                                   tt, VDS of half the supply, VSB 0.15 V, at  ss_cold)
                                                   3 corners
Between the swept values, SKY130                   6 op-amp devices near their tt bias and     2.5% (MN10,
                                                   3 own points at 3 corners                   ff_hot)
Between the swept values, SG13G2                   5 own points on all four devices at 3       9.3% (hvp_min,
                                                   corners                                     tt)
Mirror ratio, SG13G2                               unit-finger diode at 1 uA, 8-finger         1.5% (ss_cold)
                                                   mirror at VDS of half the supply
=================================================  ==========================================  ===========

The limit is 15%, and no point is over it. The prediction points sit at swept L, finger width, VDS and VSB, so their error is that of the gate-voltage interpolation alone, apart from the thick-oxide strong point, which takes its VSB of 0.15 V at VDS 0.2 V as a shift from half the supply. The points between the swept values measure the blending. The own points of both kits sit at a VSB between grid values, most on the kit's minimum finger, and are given below by their worst error over the three corners.

==========  ==========  ===========  ======  ======  ======  ===========
Kit         Point       Device       L um    W um    VSB V   Worst error
==========  ==========  ===========  ======  ======  ======  ===========
SKY130      nfet_min    nfet_01v8    1       0.42    0.3     1.3%
SKY130      pfet_min    pfet_01v8    4       0.42    0.65    1.4%
SKY130      nfet_mid    nfet_01v8    2       1       0.1     0.4%
SG13G2      lvn_min     lv_nmos      1       0.3     0.2     0.9%
SG13G2      lvp_min     lv_pmos      2       0.3     0.45    0.5%
SG13G2      hvn_mid     hv_nmos      1.5     1       0.1     3.5%
SG13G2      hvp_min     hv_pmos      0.8     0.3     0.25    9.3%
SG13G2      hvn_min     hv_nmos      4       0.3     0.5     0.8%
==========  ==========  ===========  ======  ======  ======  ===========

With the old grid the SKY130 op-amp points reached 11.9% (MN8, ss_cold), because their VSB lay above half the corner's supply or was blended from VSB 0 alone. On the fixed grid the same points stay within 2.5%.

The same check fails on copies of the tables with ss_cold and ff_hot exchanged, for each kit and for the thick-oxide points, and a table whose n and IC columns are exchanged fails to load, because IC no longer rises through a block. ``python tests/cases/make_broken_tables.py`` regenerates these copies from the committed tables.

The summary figures were compared at one point each with a second simulation or a hand calculation.

==============  ===================================================  ===========================
Figure          Second simulation or hand calculation                Result
==============  ===================================================  ===========================
I0              2 n u0 Cox UT^2 from the BSIM4 bin of the SKY130     table 1.43 times the card,
                nfet at W 2 um, L 16 um                              inside the bounds 0.8 to 2
I0, thick       2 n uo Cox UT^2 from the PSP card of sg13_hv_nmos    table 0.51 times the card,
oxide           at W 2 um, L 1 um                                    inside the bounds 0.36 to
                                                                     0.72
n_peak          subthreshold slope from two operating points 20 mV   SKY130 1.494 and 1.479,
                apart at the peak of gm/ID, L 16 um                  SG13G2 1.211 and 1.222
VT              drain current at VGS = VT against ln(2)^2 I0 W/L     within 0.1% on both kits
                (nfet and lv_nmos, W 2 um, L 1 um)
AVT             spread of VGS of 200 diodes forced at IC 1 (SKY130   4.03 and 3.85 mV um
                nfet, W 2 um, L 1 um)
gm/gds          operating point of sg13_hv_nmos at L 4 um, IC 0.1    within 10%
==============  ===================================================  ===========================

The SKY130 table's I0 lies above the card's because u0 is the low-field mobility of BSIM4 and the fit takes n and I0 together. On sg13_hv_nmos it lies under the card's, because the PSP card's Coulomb-scattering term (cso) lowers the mobility in weak inversion under uo. Both bounds fail on a table twice or half its I0.

6. Run time
===========

``make characterise-scaling`` runs the SG13G2 sweep once with one worker and once with every core, and compares both sets of tables with each other and with the committed ones. At commit 1754b24 on an 8-core machine it took 151.4 s with one worker and 18.5 s with eight, a ratio of 8.18, and the three sets of tables were the same to the last digit. These are the times of one run each, with nothing else running on the machine. Before the reading and fitting moved into the workers, ``paperpad characterise --kit sg13g2`` took 43 s with eight workers on the old grid of 54 decks (commit 3b0ade7), and after the move 12 s (commit 69d9b67). The move itself left the tables of both kits unchanged to the last digit, which ``git status`` showed after ``paperpad characterise`` on both kits at commit 69d9b67.

On the machine that wrote the tables of commit 6ce05c1, a fresh SG13G2 run differs from the committed tables in the one VGS near 0 V of section 1, so the last comparison of ``make characterise-scaling``, against the committed tables, would fail there on that value. It was not run at that commit, because its second run takes every core.
