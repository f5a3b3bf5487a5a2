==================================
paperpad kit characterisation
==================================

1. Devices and grid
===================

``paperpad characterise --kit KIT`` sweeps the core devices of each kit and writes kits/KIT/ic_table.csv and kits/KIT/summary.csv. The devices are nfet_01v8 and pfet_01v8 from the combined sky130.lib.spice on SKY130, and sg13_lv_nmos and sg13_lv_pmos from cornerMOSlv.lib on SG13G2, which ngspice loads through the kit's own .spiceinit with PDK set to ihp-sg13g2. The three corners of the tables are taken with their supply and temperature from signoff/opamp_KIT.limits.toml.

The table below gives the grid. Every sweep runs the gate from -0.2 V to the corner's supply in 5 mV steps, with the source grounded and VDS and VSB as magnitudes.

================  =======================================================  ================================
Axis              SKY130                                                   SG13G2
================  =======================================================  ================================
L um              0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 16                    0.13, 0.18, 0.25, 0.5, 1, 2, 4, 8, 16
Finger width um   0.42 (kit minimum), 1, 2                                 0.3 (kit minimum), 1, 2
VDS               0.2 V, half the supply, the supply                       the same
VSB               0, and half the supply at VDS of half the supply         the same
Corners           tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot        tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
                  (1.62 V, 85 C)                                           ff_hot (1.08 V, 85 C)
================  =======================================================  ================================

The 1 um and 2 um fingers are the unit fingers of the op-amp. VSB is swept only on the unit fingers. Each (device, corner, L) pair is one ngspice deck of 11 instances on a shared gate, run in its own folder with one thread, and the decks share the cores in a process pool. With 6 workers on an 8-core machine, the 54 sweep decks (594 swept instances) and 54 mismatch runs took 111 s on SKY130 and 39 s on SG13G2. Those runs wrote the tables committed at commit 85db665.

2. Extraction
=============

Each swept instance keeps the part of its sweep above the leakage floor (where the slope of log ID has fallen under half its peak) and below any point where ID stops rising. The drain current is normalised to IC = ID / (I0 W/L), and the table holds VGS, gm/ID, gds/ID and Cgg/(W L) at 10 points a decade from IC 0.001 to 100, within the part that the sweep reached.

n and I0 are fitted together, by least squares, to the EKV form of gm/ID against IC over IC 0.01 to 10. n_peak, 1 / (UT max gm/ID), is stored beside it. On the SKY130 pfet_01v8 the edge device gives a hump in gm/ID near 10 pA, so n_peak is about 1.37 at L 1 um while the currents in use follow n of about 1.9. On SG13G2 the fitted n lies about 10% under n_peak. The EKV form does not follow the PSP model's gm/ID exactly between IC 0.01 and 10, and the fit trades n against I0. The rms of the fit's log error in gm/ID is at most 4.9% on SG13G2 and 12.6% on SKY130, where the short pfet_01v8 fits worst. VT is VGS at IC = ln(2)^2.

The Pelgrom coefficient comes from 200 mismatch samples of each finger width at each length and corner (seed 20261225), at VGS of IC 1 and VDS of half the supply. It is the spread of ln ID over gm/ID, times the root of the gate area. Both kits give the same coefficient at every corner, because their mismatch models do not depend on the process corner.

3. Figures at L 1 um
====================

The table gives the summary rows at a 2 um finger, L 1 um, VDS of half the supply and VSB 0, from the committed tables.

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
=======  ==========  =======  ======  ======  ======  =======  ===========

doc/plots/ holds gm/ID against IC and ID/(W/L) against VGS for each device and corner at L from the kit minimum to 16 um, written by ``paperpad plot --kit KIT``.

4. Lookups
==========

paperpad/tables.py reads the tables for sizing. It gives the width for a current and IC, and VGS, gm, gds and Cgg at a bias point. The finger width must be a swept value. L is blended in log L between the two neighbouring swept lengths, VDS linearly between swept values, and VSB from 0 to the swept value along sqrt(0.8 V + VSB), the square-root law of the body effect. A straight line in VSB, tried first, gave 17.7% and 17.6% more current than ngspice on MP1 and MN8 of the op-amp at tt (MN8 then at VGS 0.45 V). A request outside the swept range of any axis fails and names the axis and value.

``paperpad size --kit sky130`` reads I0 at tt at each device's own VDS and VSB, given in designs/opamp_sky130.toml, and mirror outputs at their diode's VDS. Against the single-point I0 of the first cut (W 2 um, VDS 0.9 V, VSB 0), MP1 and MP3 went from 3 to 4 fingers, MP2 and MP4 from 30 to 37, MN2 and MN4 from 37 to 47 and MN8 from 63 to 66. The PMOS mirrors moved to IC 0.145 and MN10 and MN11 to IC 0.39, so that the finger ratios stay 10:1:40:5 and 16:1.

5. Tests against ngspice
========================

The tests re-simulate only the points below, never the full sweep. The table gives the worst relative error of ID and gm over the points of each test, from ``make test`` at commit 85db665.

=================================================  ==========================================  ===========
Test                                               Points                                      Worst error
=================================================  ==========================================  ===========
Prediction, SKY130                                 3 points (IC 0.03, 1, 20 at tt) at 3         0.8%
                                                   corners
Prediction, SG13G2                                 3 points (IC 0.08, 1, 15 at tt) at 3         0.5%
                                                   corners
Between the swept values, SKY130                   6 op-amp devices near their tt bias at 3     11.9% (MN8,
                                                   corners                                      ss_cold)
Mirror ratio, SG13G2                               unit-finger diode at 1 uA, 8-finger          1.5% (ss_cold)
                                                   mirror at VDS of half the supply
=================================================  ==========================================  ===========

The limit is 15%. The prediction points sit at swept L, finger width, VDS and VSB, so their error is that of the gate-voltage interpolation alone, and the points between the swept values measure the blending. The same check fails on copies of the tables with ss_cold and ff_hot exchanged (errors up to about 700 times), and a table whose n and IC columns are exchanged fails to load, because IC no longer rises through a block.

The summary figures were compared at one point each with a second simulation or a hand calculation.

==========  ===================================================  ===========================
Figure      Second simulation or hand calculation                Result
==========  ===================================================  ===========================
I0          2 n u0 Cox UT^2 from the BSIM4 bin of the SKY130     table 1.43 times the card,
            nfet at W 2 um, L 16 um                              inside the bounds 0.8 to 2
n_peak      subthreshold slope from two operating points 20 mV   SKY130 1.494 and 1.479,
            apart at the peak of gm/ID, L 16 um                  SG13G2 1.211 and 1.222
VT          drain current at VGS = VT against ln(2)^2 I0 W/L     within 0.1% on both kits
            (nfet and lv_nmos, W 2 um, L 1 um)
AVT         spread of VGS of 200 diodes forced at IC 1 (SKY130   4.03 and 3.85 mV um
            nfet, W 2 um, L 1 um)
==========  ===================================================  ===========================

The table's I0 lies above the card's because u0 is the low-field mobility of BSIM4 and the fit takes n and I0 together.
