==================================
SKY130 op-amp, first cut
==================================

1. Design
=========

The first cut is the three-stage composite cascode op-amp with a PMOS composite input pair, an NMOS composite load, an NMOS composite driver under a short PMOS load, and an NMOS source follower. It has no compensation capacitor. The dominant pole is set at n1 by the driver's gate and the Miller part of its upper device's gate-drain capacitance. It runs from 1.8 V with VCM at 0.30 V and a 1.0 uA reference drawn out of ibias.

Every device is drawn in unit fingers, and the netlist writes each finger as its own instance. The table below is the header of cells/opamp_sky130.spice, written by ``paperpad size --kit sky130`` from designs/opamp_sky130.toml. I0 is read from the IC tables at tt at each device's own VDS and VSB, as the kit characterisation report describes in section 4. MP3, MP4, MN3 and MN4 take the sizes of MP1, MP2, MN1 and MN2.

======  =====  ======  =======  ======  =====  ======  ========  ========  ==============================
Device  L um   Finger  Fingers  Series  W um   ID nA   IC asked  IC drawn  Role
======  =====  ======  =======  ======  =====  ======  ========  ========  ==============================
MP6     0.50   1.00    10       1       10.0   1000    0.145     0.145     reference diode
MP5     0.50   1.00    1        6       1.0    17      0.145     0.148     tail, six units in series
MP7     0.50   1.00    40       1       40.0   4000    0.145     0.145     stage-2 load, sets R2
MP8     0.50   1.00    5        1       5.0    500     0.145     0.145     NMOS reference leg
MP1     5.00   2.00    4        1       8.0    8.5     0.02      0.0203    input composite, lower
MP2     0.50   2.00    37       1       74.0   8.5     0.0002    0.000201  input composite, upper
MN1     16.00  2.00    6        1       12.0   8.5     0.016     0.0157    load composite, lower
MN2     1.00   2.00    47       1       94.0   8.5     0.00016   0.00016   load composite, upper
MN7     2.00   2.00    5        1       10.0   4000    1         1.07      stage-2 driver, lower
MN8     0.15   2.00    85       1       170.0  4000    0.00556   0.00556   stage-2 driver, upper
MN9     0.50   2.00    10       1       20.0   8000    0.27      0.272     source follower
MN10    1.00   2.00    16       1       32.0   8000    0.39      0.393     follower sink
MN11    1.00   2.00    1        1       2.0    500     0.39      0.393     follower sink diode
======  =====  ======  =======  ======  =====  ======  ========  ========  ==============================

2. Departures from the plan
===========================

The lower devices of the input pair and of the load are biased near IC 0.02 rather than 0.3. At IC 0.3 the load's gate area is small, so the pole and zero of its mirror lie near the UGB, where the pair costs the most phase. With six fingers of 2 um by 16 um they lie well under the UGB, and the larger gates also lower the offset. The composite ratios are 100 for the pair and the load and 180 for the driver. The driver's ratio was 140 until the design gate (``paperpad check-design``) asked for 55 degrees of phase margin on the schematic, and the wider upper device adds gate capacitance on n1, which lowers the UGB and lifts the margin at ss_cold from 52.5 to 58.3 degrees.

The PMOS current sources share L 0.5 um and a 1 um finger with the diode MP6, so the tail, which is a sixth of a finger's current, is a series stack of six one-finger units. The tail carries about 17 nA, 8.5 nA a side.

A many-finger instance with nf gave the SKY130 models about 10 dB more open-loop gain than the same fingers as separate instances. ``signoff sim signoff/opamp_sky130.toml ac --schematic`` at tt read 115.5 dB with the nf netlist of commit 9a36b2e and 105.9 dB with separate fingers (commit d503d01), and the extracted layout agrees with the separate form. The netlist therefore writes each finger apart, and every figure below comes from that form.

MN1 and MN7, the lower devices of the NMOS composites, sit at VDS of about 0.1 V, under the lowest swept 0.2 V, so their I0 is read at half the supply. Mirror outputs are read at their diode's VDS, so that the finger ratio sets the current ratio.

3. Common-mode window
=====================

``paperpad check-design`` sweeps VCM in unity feedback in 10 mV steps at every corner and keeps the widest run in which the output follows within 5 mV and every current source and upper composite device keeps its VDS above the EKV saturation voltage. The table gives the window of each corner at commit 39f9f38.

=======  =======  =======  =======================================
Corner   Low V    High V   Edges set by
=======  =======  =======  =======================================
tt       0.120    0.830    MN10 below, MP5 above
ss_cold  0.100    0.520    MN10 below, MP5 above
ss_hot   0.150    0.730    MN10 below, MP5 above
ff_hot   0.150    0.750    MN10 below, MP5 above
ff_cold  0.100    0.900    MN10 below, MP5 above
sf_hot   0.150    0.700    MN10 below, MP5 above
fs_cold  0.100    0.930    MN10 below, MP5 above
=======  =======  =======  =======================================

VCM of 0.30 V lies at least 150 mV inside every edge. The least saturation margin at VCM is 74 mV, on MN2 at sf_hot, which is the headroom of the load composite under n1.

4. Benches on the schematic
===========================

``paperpad check-design --kit sky130`` at commit 39f9f38 runs the loop, ac and op benches on the schematic at all seven corners before the layout. The table gives the figures of that run.

=======  ============  =========  ==========  ======
Corner   UGB kHz       PM deg     Gain dB     IDD uA
=======  ============  =========  ==========  ======
tt       214.4         63.8       105.3       13.37
ss_cold  251.1         58.3       105.0       12.76
ss_hot   209.7         63.6       104.5       13.32
ff_hot   191.2         65.6       103.6       13.53
ff_cold  234.9         61.1       105.7       13.42
sf_hot   199.2         63.9       104.6       13.41
fs_cold  249.9         60.6       105.3       13.27
=======  ============  =========  ==========  ======

No corner lies under 55 degrees or 120 kHz. The ac bench drives half the signal on inp and the opposite half at inn, and its UGB agrees with the loop bench within 1% at tt (``test_open_loop_and_loop_crossings_agree_on_the_schematic``). With the whole drive on inp, half of it was common mode and the two UGBs were up to 3.2% apart.

5. Sign-off
===========

``signoff run signoff/opamp_sky130.toml`` on the sizes of commit 39f9f38 ended SIGNOFF PASS. DRC (KLayout deck and Magic), LVS (366 devices, 6 ports) and extraction passed, and both layout faults were caught (output_open by LVS, poly_spacing by DRC on poly.2). The sizing faults came later and are in section 7. The layout is 62.13 um by 92.00 um (5716 um2), with 841 fF of extracted wiring capacitance. Lef, rebuilt and goals had nothing to judge.

The table gives every binding figure on the extracted netlist at each corner, from ``signoff sim`` of the loop, ac and op benches on that run's extraction.

=======  =========  =======  ======  ======
Corner   Gain dB    UGB kHz  PM deg  IDD uA
=======  =========  =======  ======  ======
tt       105.28     151.6    61.5    13.37
ss_cold  104.98     173.5    57.1    12.77
ss_hot   104.47     146.9    61.8    13.32
ff_hot   103.60     137.3    63.3    13.53
ff_cold  105.72     166.1    59.0    13.42
sf_hot   104.61     141.3    61.8    13.41
fs_cold  105.27     174.1    59.0    13.27
=======  =========  =======  ======  ======

Over 40 fixed-seed mismatch samples at tt the offset was -3.21 mV to 2.97 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 3.16 mV (stretch row). The extraction lowers the UGB by about 30% against the schematic, through the wiring capacitance on n1, and the phase margin by 1 to 3 degrees.

6. Further benches
==================

The table gives the cmrr, psrr, noise and step benches on the extracted netlist at each corner, from ``signoff sim signoff/opamp_sky130.toml BENCH`` on the extraction of the sign-off run for the design of commit 0c36140. The step figures are the worse of the rising and falling 100 mV steps, and startup_us counts from the start of the 10 us supply ramp.

=======  ========  ========  =========  =========  ======  ======  ==========  ==========
Corner   CMRR dB   PSRR dB   vn 1 kHz   vn 10 Hz   Slew    Settle  Overshoot   Start-up
                             nV/rtHz    nV/rtHz    V/us    us      %           us
=======  ========  ========  =========  =========  ======  ======  ==========  ==========
tt       109.0     96.2      639        1859       0.082   9.6     18.5        53.5
ss_cold  102.4     95.4      536        1745       0.096   8.1     29.3        70.7
ss_hot   109.5     94.7      693        1835       0.087   10.4    19.2        49.3
ff_hot   144.8     95.7      691        1798       0.069   11.1    15.5        45.7
ff_cold  103.7     98.3      529        1696       0.084   8.7     25.8        63.5
sf_hot   129.1     94.6      694        1816       0.081   10.5    18.3        43.7
fs_cold  104.5     98.2      523        1706       0.092   8.6     27.1        68.5
=======  ========  ========  =========  =========  ======  ======  ==========  ==========

The noise row (200 nV/rtHz at 1 kHz) is missed at every corner and stands in signoff/pending. At 8.5 nA a side the white floor of the pair and load alone is about 380 nV/rtHz. The common-mode gain changes sign across the corners, so the CMRR reads highest where it passes through zero (ff_hot, sf_hot). The output overshoots the 100 mV step by 16% to 29% although the small-signal phase margin is 57 degrees or more. The step is larger than the linear range of the weak-inversion input pair (about 2 n UT, or 70 mV), so the response is a large-signal one, and its overshoot has not been analysed further. On power-up the schematic's output follows the supply to about 0.86 V, falls to about 0 V, and settles at VCM once the load's gate node d1 has charged through the nA-level input-stage current, which takes 44 to 71 us on the extracted netlist.

7. Sizing faults
================

Each sizing fault was run on the schematic at the seven corners when its patch was written, with ``paperpad check-design --kit sky130 --design`` on the patched design at commit 39f9f38. The table gives the range over the corners of the figure that the fault must fail, and what ``signoff run`` then found on the extracted netlist.

======================  ======================================  ====================  ==========================
Fault                   Cut                                     Schematic             Sign-off
======================  ======================================  ====================  ==========================
mn2_weak_inversion      MP2, MP4 to one 0.42 um finger          gain 97.6 to 107.5    not caught (97.6 to
                                                                dB                    107.5 dB), listed
mn2_load_min_width      MN2, MN4 to one 0.42 um finger          gain 78.1 to 80.7 dB  caught by gain at 5 corners
tail_mirror_doubled     MP6 at half its fingers                 IDD 24.4 to 25.8 uA   caught by idd at 7 corners
======================  ======================================  ====================  ==========================

Doubling MP5 alone adds 17 nA to 13.37 uA at tt, so it cannot fail the 20 uA row. It is kept as a test case and listed as a known miss.

8. Open items
=============

The extraction is capacitance only (parasitics "c"), and antenna rules are not run. Every part of the plan not built yet is a row in signoff/pending.
