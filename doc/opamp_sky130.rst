==================================
SKY130 op-amp
==================================

1. Design
=========

The SKY130 op-amp is the three-stage composite cascode op-amp with a PMOS composite input pair, an NMOS composite load, an NMOS composite driver under a short PMOS load, and an NMOS source follower. It has no compensation capacitor. The dominant pole is set at n1 by the driver's gate and the Miller part of its upper device's gate-drain capacitance. It runs from 1.8 V with VCM at 0.30 V and a 1.0 uA reference drawn out of ibias. Every figure is for inputs driven from an ideal source. The layout couples inp to n1 (Op-amp layout, section 4), so a source impedance of megohms on inp lowers the phase margin, under the specification's 50 degrees at the cold corners.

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

``paperpad check-design --kit sky130`` at commit 36df7fc also compares the VDS of each composite's lower device at VCM, from the operating point of the op bench, with UT ln(1 + ratio) at the ratio of the ICs of the design file, and fails under half of it. The table gives the VDS over UT ln(1 + ratio) in mV from that run. MP3 and MN3 read within 2 mV of MP1 and MN1.

=======  ======  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Lower    Upper   Ratio  tt           ss_cold      ss_hot       ff_hot       ff_cold      sf_hot       fs_cold
=======  ======  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
MP1      MP2     100    225.9/119.4  200.9/92.7   231.1/142.4  240.5/142.4  213.8/92.7   224.0/142.4  222.5/92.7
MN1      MN2     100    109.0/119.4  86.9/92.7    126.9/142.4  127.8/142.4  88.8/92.7    128.9/142.4  86.2/92.7
MN7      MN8     180    137.6/134.5  94.4/104.4   147.0/160.4  183.1/160.4  125.0/104.4  177.5/160.4  94.9/104.4
=======  ======  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The load keeps 0.89 to 0.96 of UT ln(101) and the driver 0.90 to 1.20 of UT ln(181). The input composite keeps 1.57 to 2.40 of it, because its lower device (L 5 um) and its upper device (L 0.5 um) differ in threshold, which the weak-inversion formula leaves out. That step holds the input composite's VDS up when its upper device is cut, so the composite check does not catch the cut on this kit (section 7).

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

5.1 Common-centroid layout
--------------------------

Since commit 0fe86f6 the input pair, the composite load and the stage-2 driver are drawn as common-centroid groups with a dummy at each row end (Op-amp layout, section 2). The input pair's two pairs take one row each, facing each other with the inner nodes xa and xb, and the layout is 119.06 um by 79.78 um (9498 um2, against 5845 um2 at commit 950fde6). ``signoff run signoff/opamp_sky130.toml`` in the .ci/run at commit 0fe86f6 ended SIGNOFF OPEN on the two listed entries of mn2_weak_inversion (section 7). DRC, LVS, the ring_gap fault and the other faults passed, and every row of the specification held at the seven corners on the extracted netlist but the noise stretch row. The table gives its figures.

=======  =======  =======  ======  ======  ========  =======  =======  =======
Corner   Gain dB  UGB kHz  PM deg  IDD uA  vn 1 kHz  CMRR dB  PSRR dB  Step %
                                           nV/rtHz
=======  =======  =======  ======  ======  ========  =======  =======  =======
tt       105.29   132.23   61.04   13.37   639       108.9    93.9     10.05
ss_cold  105.00   148.26   55.11   12.76   536       102.4    93.6     17.45
ss_hot   104.46   127.15   61.11   13.32   693       109.5    92.6     10.81
ff_hot   103.58   120.36   62.55   13.53   691       146.0    93.4     9.09
ff_cold  105.72   143.45   56.95   13.42   529       103.7    95.9     15.05
sf_hot   104.59   123.23   60.67   13.41   694       128.8    92.5     10.32
fs_cold  105.29   149.02   57.24   13.27   523       104.5    95.8     15.49
=======  =======  =======  ======  ======  ========  =======  =======  =======

Against the layout of commit 950fde6, run through ``signoff run signoff/opamp_sky130.toml --only drc,lvs,pex,spec`` on a clean worktree of that commit, the UGB fell by 10% to 12% and the phase margin by 0.7 to 2.3 degrees, and the small step rose from 15.34% to 17.45% at ss_cold, 0.55 points under its row. Over 40 fixed-seed mismatch samples at tt the offset was -4.13 mV to 4.30 mV at the mean minus and plus 3 sigma, and the largest magnitude was 4.75 mV (sample 10).

6. Further benches
==================

The table gives the cmrr, psrr, noise and step benches on the extracted netlist at each corner, from ``signoff sim signoff/opamp_sky130.toml BENCH`` on the extraction of ``signoff run signoff/opamp_sky130.toml --only drc,lvs,pex,spec`` at commit 354f9d0, the common-centroid layout of section 5.1. The step figures are the worse of the rising and falling 100 mV steps, and startup_us counts from the start of the 10 us supply ramp.

=======  ========  ========  =========  =========  ======  ======  ==========  ==========
Corner   CMRR dB   PSRR dB   vn 1 kHz   vn 10 Hz   Slew    Settle  Overshoot   Start-up
                             nV/rtHz    nV/rtHz    V/us    us      %           us
=======  ========  ========  =========  =========  ======  ======  ==========  ==========
tt       108.9     93.9      639        1859       0.068   9.2     20.3        50.3
ss_cold  102.4     93.6      536        1745       0.081   7.8     30.4        68.9
ss_hot   109.5     92.6      693        1835       0.072   9.5     21.7        50.0
ff_hot   146.0     93.4      691        1798       0.058   10.7    17.7        45.5
ff_cold  103.7     95.9      529        1696       0.069   8.3     26.3        60.6
sf_hot   128.8     92.5      694        1816       0.069   9.5     21.5        45.6
fs_cold  104.5     95.8      523        1706       0.073   8.3     26.8        65.6
=======  ========  ========  =========  =========  ======  ======  ==========  ==========

The noise row (200 nV/rtHz at 1 kHz) is missed at every corner and stands in signoff/pending. At 8.5 nA a side the white floor of the pair and load alone is about 380 nV/rtHz. The common-mode gain changes sign across the corners, so the CMRR reads highest where it passes through zero (ff_hot, sf_hot). The output overshoots the 100 mV step by 18% to 30% although the small-signal phase margin is 55 degrees or more. The step is larger than the linear range of the weak-inversion input pair (about 2 n UT, or 70 mV), so the response is a large-signal one, and its overshoot has not been analysed further. The 10 mV step, which the input pair follows in its linear range, overshoots by 9.1% to 17.5% on the same layout (section 5.1), 0.48 to 0.58 of the figure above at the same corner, so about half of the 100 mV step's overshoot comes with the large signal. On power-up the schematic's output follows the supply to about 0.86 V, falls to about 0 V, and settles at VCM once the load's gate node d1 has charged through the nA-level input-stage current, which takes 46 to 69 us on the extracted netlist.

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

The same cut of MP2 and MP4 also runs against the design gate, as the entry mn2_weak_inversion_gate, whose command is ``make check-design KITS=sky130`` and whose message is the composite check's for the input composite. Since commit 36df7fc the patch cuts the drawing in the sizing and leaves the design file's ratio of 100, which the composite check reads; the patch before it set the ratio with the cut. ``signoff run signoff/opamp_sky130.toml`` at commit 36df7fc does not catch it. In the fault's run of check-design, MP1 and MP3 keep 72.2 mV (MP3 at sf_hot) to 132.9 mV (MP1 at fs_cold) against half of UT ln(101), 46.4 to 71.2 mV, so the composite check passes them, and check-design fails on MP2 and MP4 instead, which run at IC 0.0387 to 0.0415 against 0.0002 asked. The lower devices keep that VDS because of the threshold step between their 5 um length and the upper devices' 0.5 um (section 4). The entry stands in signoff/pending with these figures. The same run left the gain of the mn2_weak_inversion entry at 97.6 to 107.5 dB, as at commit 39f9f38.

8. Open items
=============

The extraction is capacitance only (parasitics "c"), and antenna rules are not run. Every part of the plan not built yet is a row in signoff/pending.

9. Small step and first-stage current
=====================================

Each configuration adds the project's own row overshoot_small: a 10 mV step up and down in unity feedback with the 5 pF load may overshoot by 18% at most, read from the level before the step against the nominal 10 mV, on the worse edge (benches/smallstep.sp). ``signoff run signoff/opamp_sky130.toml`` in the .ci/run at commit d9022a0 met it at every corner on the extracted netlist: 9.5% (tt), 15.3% (ss_cold), 9.1% (ss_hot), 8.7% (ff_hot), 12.8% (ff_cold), 8.9% (sf_hot) and 13.3% (fs_cold), with the rising edge the worse at every corner, and each step settled to 1% in 7.6 to 10.9 us. On the schematic, in ``make check-design`` of the same run, the step overshot by 6.5% to 9.4% and settled in 6.7 to 9.3 us.

``paperpad study --kit sky130`` at commit 63ed5cb sizes the design again at 8.5, 25, 50 and 100 nA a side, with the input pair, the load and the tail scaled at the ICs of the design file, each with the load's lower device as designed (L 16 um, IC 0.016) and raised to ten times its IC (at the same length, since 16 um is the longest that the tables hold, so with 12% to 33% of the gate area once the fingers are rounded). At every point the driver's upper device MN8 is sized so that the lowest schematic UGB of the seven corners lies 3% over the 120 kHz gate of the plan (section 5): a loop run of the design's own point sets where each point starts, and three rounds of the loop bench follow. The stage-2 and follower currents stay as designed. Its printout follows. At each corner it gives the input noise at 1 kHz, the shares of the input pair and of the load in its power with the flicker part of each share, UGB, phase margin, the loop phase at 2 and 4 times the UGB, the poles of the mirror node d1 and of the tail node from gm over C at the operating point, the small step's overshoot, gain and IDD. Each point gives its driver ratio and width, the rounds of its driver sizing, the gate area and threshold sigma of the load's lower pair, and every gate of check-design that it misses (the first three are printed).

The run did not reach three points. The window sweeps of the SKY130 schematic fall back to gmin stepping at most of their 181 steps and took 13 to 15 minutes a corner at 50 nA, so the ngspice runs of the 50 nA point with the raised load and of both 100 nA points were stopped as they started, to end the run within the session, and those points stand void with the stop as their reason (exit code -15). The run's build folder was given by --build on the machine, and its absolute path is shortened to build/ in the void lines. A second run, ``paperpad study --kit sky130 --currents 8.5,25,100 --loads design`` at commit 1c13d96, repeated the 8.5 and 25 nA points to the last digit, but its 100 nA point went void in its first round: eight loop runs at once of a driver of 1546 fingers took about 3 GB each, and the machine's 23 GB ran out. The second round (section 9.1) ran every one of its points to the end, the 100 and 150 nA points among them.

::

    first-stage current a side and load, with the driver's upper device sized to 120 kHz, against the figures of the schematic at every corner
    point           ratio    W um  corner    vn nV  pair%  1/f%  load%  1/f%  UGB kHz    PM   ph2x   ph4x mirr kHz tail kHz     step% gain dB  IDD uA
    8.5nA_design   283.13     270  tt          639   23.8  21.3   76.1   6.8    138.3  66.0 -120.2 -143.7     20.1   1309.3       9.8   105.7   13.37
                                   ss_cold     536   23.8  27.3   76.1   8.9    161.1  62.8 -127.4 -157.3     22.3   1214.6       9.9   105.8   12.76
                                   ss_hot      694   26.9  15.2   73.1   5.8    134.8  66.9 -121.0 -146.6     17.4   1315.2       8.8   105.1   13.32
                                   ff_hot      691   26.9  14.6   73.1   5.5    123.7  67.4 -117.9 -139.7     17.6   1351.4       9.7   103.8   13.53
                                   ff_cold     528   23.8  26.6   76.2   8.5    151.0  63.9 -123.4 -149.3     22.5   1237.4      11.1   106.0   13.42
                                   sf_hot      695   26.8  14.8   73.1   5.6    128.6  66.6 -120.3 -144.1     17.4   1318.5       9.0   104.9   13.41
                                   fs_cold     523   24.1  27.2   75.8   8.8    159.6  64.2 -124.3 -152.3     22.6   1242.8      10.8   106.1   13.27
                                   driver rounds, ratio to lowest UGB: 275 to 127.1 kHz, 283 to 123.7 kHz, 283 to 123.7 kHz
                                   load lower pair 192 um2 a device, threshold sigma 1.36 mV; check-design gates: all pass
    8.5nA_raised   352.52     336  tt          586   28.2  21.3   71.8  17.9    138.9  54.9 -130.2 -148.7     58.7   1309.5      14.8   110.9   13.37
                                   ss_cold     492   28.2  27.3   71.8  23.0    160.2  51.8 -136.7 -160.9     64.2   1214.9      16.0   110.9   12.76
                                   ss_hot      639   31.6  15.2   68.4  15.2    132.5  55.7 -129.8 -149.9     51.1   1315.5      13.9   110.2   13.32
                                   ff_hot      636   31.8  14.6   68.2  14.8    123.7  56.3 -127.7 -144.6     51.7   1351.7      14.4   109.0   13.53
                                   ff_cold     484   28.3  26.6   71.7  22.5    151.9  52.7 -133.7 -154.3     65.2   1237.6      16.7   111.2   13.42
                                   sf_hot      640   31.6  14.8   68.3  15.0    127.7  55.8 -129.4 -148.5     51.1   1318.8      13.8   110.0   13.41
                                   fs_cold     481   28.6  27.2   71.4  22.9    158.8  52.5 -134.2 -156.0     65.6   1243.1      16.9   111.4   13.27
                                   driver rounds, ratio to lowest UGB: 275 to 149.1 kHz, 332 to 129.4 kHz, 352 to 123.7 kHz
                                   load lower pair 64 um2 a device, threshold sigma 2.35 mV; check-design gates: tt: phase margin 54.9 deg is under 55 deg; ss_cold: phase margin 51.8 deg is under 55 deg; ff_cold: phase margin 52.7 deg is under 55 deg; and 1 more
    25nA_design    782.01     744  tt          389   23.4  19.5   76.3   6.5    136.2  65.4 -122.3 -148.4     18.9   1057.8      10.0   105.6   13.40
                                   ss_cold     327   23.1  25.5   76.6   8.4    158.5  61.9 -130.0 -162.5     21.0    982.6      10.2   106.1   12.80
                                   ss_hot      418   26.7  13.8   72.9   5.5    135.4  66.0 -123.8 -152.5     16.6   1084.3       8.9   105.2   13.35
                                   ff_hot      417   26.8  13.3   72.9   5.3    123.7  66.8 -120.1 -144.5     16.7   1107.2       9.9   103.6   13.56
                                   ff_cold     321   23.1  25.0   76.6   8.2    149.9  63.2 -125.5 -153.8     21.5    988.0      11.4   105.8   13.45
                                   sf_hot      419   26.7  13.4   73.0   5.4    128.5  65.9 -122.6 -149.2     16.6   1083.9       9.2   104.6   13.44
                                   fs_cold     317   23.5  25.6   76.2   8.5    159.5  63.3 -127.0 -157.6     21.6    997.6      11.0   106.6   13.30
                                   driver rounds, ratio to lowest UGB: 809 to 119.8 kHz, 784 to 123.4 kHz, 783 to 123.4 kHz
                                   load lower pair 544 um2 a device, threshold sigma 0.81 mV; check-design gates: all pass
    25nA_raised   1416.99    1348  tt          447   17.6  19.5   82.3  30.1    137.0  52.0 -145.8 -169.3    122.7   1058.1      14.2   110.0   13.40
                                   ss_cold     383   16.9  25.5   83.1  37.4    157.7  47.9 -152.7 -181.3    131.1    982.8      17.2   110.3   12.80
                                   ss_hot      474   20.8  13.8   79.2  26.3    132.2  51.0 -146.2 -170.7    108.6   1084.6      14.8   109.7   13.35
                                   ff_hot      471   21.0  13.3   79.0  25.7    123.7  52.9 -143.8 -165.5    110.2   1107.5      13.8   108.1   13.56
                                   ff_cold     374   17.0  25.0   83.0  36.9    151.9  49.7 -150.2 -175.7    135.6    988.2      16.4   110.0   13.45
                                   sf_hot      474   20.8  13.4   79.2  25.9    127.1  52.0 -145.0 -168.7    108.6   1084.3      14.0   109.1   13.44
                                   fs_cold     372   17.1  25.6   82.9  37.5    159.4  48.4 -151.6 -177.9    136.1    997.9      17.8   110.8   13.30
                                   driver rounds, ratio to lowest UGB: 809 to 185.3 kHz, 1.21e+03 to 138.5 kHz, 1.41e+03 to 124.3 kHz
                                   load lower pair 64 um2 a device, threshold sigma 2.35 mV; check-design gates: tt: phase margin 52.0 deg is under 55 deg; ss_cold: phase margin 47.9 deg is under 55 deg; ss_hot: phase margin 51.0 deg is under 55 deg; and 4 more
    50nA_design   1424.73    1356  tt          288   22.9  18.1   75.7   5.8    135.8  65.1 -124.8 -154.2     17.1    634.3      10.0   105.1   13.45
                                   ss_cold     242   22.5  24.1   76.2   7.6    159.1  61.2 -133.2 -169.2     19.1    581.7      10.3   105.7   12.84
                                   ss_hot      309   26.5  12.6   72.0   4.9    135.8  65.3 -127.0 -159.6     14.9    660.2       8.8   104.7   13.39
                                   ff_hot      308   26.5  12.1   72.0   4.7    123.7  66.5 -122.5 -150.3     15.1    678.4       9.9   103.0   13.61
                                   ff_cold     235   22.7  24.0   76.1   7.5    153.3  62.8 -128.2 -159.9     19.9    607.4      11.5   105.4   13.49
                                   sf_hot      310   26.4  12.2   72.0   4.8    128.3  65.5 -125.3 -155.3     14.9    660.0       9.1   104.1   13.49
                                   fs_cold     232   23.0  24.6   75.8   7.8    163.8  62.7 -130.3 -164.8     20.0    611.4      11.0   106.4   13.35
                                   driver rounds, ratio to lowest UGB: 1.62e+03 to 109.7 kHz, 1.44e+03 to 122.7 kHz, 1.43e+03 to 123.5 kHz
                                   load lower pair 1120 um2 a device, threshold sigma 0.56 mV; check-design gates: all pass
    50nA_raised   2689.91          void: ngspice failed in build/study/sky130/50nA_raised/final/size/sky130/tt: exit code -15
    100nA_design  2849.18          void: ngspice failed in build/study/sky130/100nA_design/final/size/sky130/tt: exit code -15
    100nA_raised  4000.00          void: ngspice failed in build/study/sky130/100nA_raised/final/size/sky130/tt: exit code -15
    pick: none; no point passes every gate of check-design (UGB 120 kHz), meets 200 nV/rtHz and keeps 60 degrees at every corner. The lowest worst-corner noise is 310 nV/rtHz (50nA_design, 61.2 degrees), and the highest worst-corner margin 62.8 degrees (8.5nA_design, 695 nV/rtHz)

No point passes every gate of check-design, meets the noise row and keeps 60 degrees at every corner. The lowest worst-corner noise is 310 nV/rtHz at 50 nA a side with the load as designed, with 61.2 degrees or more, 123.7 kHz or more and a small step of 8.8% to 11.5%. The findings of the run:

- With the driver sized to the gate at each current, the margin stays at 61.2 to 67.4 degrees from 8.5 to 50 nA, and every gate of check-design holds. The driver grows with the current, from 270 um at 8.5 nA to 1356 um at 50 nA.
- The noise falls as one over the square root of the current: 523 to 695 nV/rtHz at 8.5 nA, 317 to 419 at 25 nA and 232 to 310 at 50 nA. At that rate the row needs about 120 nA a side at the hot corners.
- The load gives 72% to 77% of the noise power and the pair 22% to 27%, with flicker parts of 5% to 9% and 12% to 27%. The SKY130 pfet_01v8 model gives a drain noise of about 0.4 times 2 q ID in weak inversion (signoff/pending, paperpad:miss:sky130_pair_noise_floor), so the pair lies under the floor of plan section 2.7, and the NMOS load sets the figure.
- The raised load does not help. With its smaller gate area its flicker part grows to 15% to 37%, and at 25 nA its noise is worse (372 to 474 nV/rtHz). Its mirror pole moves from 15 to 23 kHz up to 51 to 136 kHz, near the UGB, and the margin falls to 47.9 to 56.3 degrees, under the 55 degree gate at four corners at 8.5 nA and at all seven at 25 nA. Its threshold sigma (2.35 mV before the gm ratio) is past the load's 2.0 mV share of the offset budget.
- The tail node's pole lies at 580 kHz or more, and the loop phase at twice the UGB is -118 to -133 degrees for the design's load.


9.1 Second round of the study
-----------------------------

The second round sizes the design again at 50, 100 and 150 nA a side, each with the load composite at its design IC (MN1 at IC 0.016, L 16 um) and raised. The raised load takes both load devices to the highest of 2, 4, 8 and so on to 256 times their IC that keeps A1 at 50 dB or more and the common-mode window at every corner, found first by the window and gain benches at 50 nA, with the driver at the design's ratio scaled by the current. At fixed ICs the gate voltages and the gains stay as the widths scale, and every point is judged on all gates of check-design again. The tail MP5 is one to three 1 um fingers, which carry exactly twice the side's current from the 100 nA fingers of MP6 (0.1% off by the drawn IC). The driver's upper device MN8 is drawn in 10 um fingers at L 0.15 um and sized so that the lowest schematic UGB of the seven corners lies 3% over the 120 kHz gate, with three rounds of the loop bench at the three corners of the lowest UGB of the design's own point, and every bench starts from nodesets of the point's own netlist. The extraction allowances on SKY130 are a schematic margin over 56.1 degrees (50 degrees, plus the 1.1 degrees that extraction took off the worst-corner margin at 8.5 nA, plan section 2.8, plus 5) and a schematic small step of 12.1% or less (the 18% row less the 5.9 points that extraction added at d9022a0, section 9). The printout below came from ``paperpad study --kit sky130`` at commit ee30bb5, whose runs went into one pool for each width that their peak memory allows. No run failed for memory. The run's build folder was given by --build on the machine.

::

    load IC at 50 nA a side: 256x; 2x keeps, 4x keeps, 8x keeps, 16x keeps, 32x keeps, 64x keeps, 128x keeps, 256x keeps
    second round: first-stage current a side and second axis, with the driver's upper device sized to 120 kHz, against the figures of the schematic at every corner
    point                    ratio   W um  corner   vn nV pair% 1/f% load% 1/f% UGB kHz   PM   ph2x   ph4x mirr kHz  lag tail kHz  step% gain dB IDD uA
    50nA                   1214.39   1390  tt         288  23.0 18.1  75.7  5.8   133.5 65.2 -124.2 -153.0     17.1  7.1    634.3   10.0   105.2  13.45
                                           ss_cold    242  22.5 24.1  76.2  7.6   155.3 61.4 -132.4 -167.6     19.1  6.8    581.7   10.3   105.9  12.84
                                           ss_hot     309  26.5 12.6  72.0  4.9   133.0 65.4 -126.4 -158.3     14.9  6.2    660.2    8.9   104.8  13.39
                                           ff_hot     308  26.5 12.1  72.0  4.7   123.3 66.6 -122.2 -149.8     15.1  6.8    678.4    9.9   103.1  13.61
                                           ff_cold    235  22.7 24.0  76.1  7.5   151.7 62.9 -127.8 -159.0     19.9  7.2    607.4   11.4   105.7  13.49
                                           sf_hot     310  26.4 12.2  72.0  4.8   126.4 65.6 -124.8 -154.3     14.9  6.5    660.0    9.2   104.1  13.49
                                           fs_cold    232  23.0 24.6  75.8  7.8   160.7 62.8 -129.6 -163.3     20.0  6.9    611.4   11.0   106.7  13.35
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 782 to 190.3 kHz, 1204 to 124.1 kHz, 1209 to 124.1 kHz
                                           gate area 4572 um2, drawn area 20045 um2, 1339 transistor instances; load lower pair 1120 um2 a device, threshold sigma 0.56 mV
                                           tail 1 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 45.8 to 48.6 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: all pass
    50nA_load256x          1392.50   1590  tt         202  46.3 18.1  53.1 14.4   134.6 57.1 -130.1 -155.8    121.1 19.0    635.0   13.8   108.5  13.45
                                           ss_cold    171  45.1 24.1  54.2 19.2   156.0 53.5 -137.9 -169.7    132.7 19.2    582.3   15.0   109.3  12.84
                                           ss_hot     223  51.0 12.6  48.3 12.2   131.7 57.7 -131.0 -159.5    104.8 19.3    661.0   13.0   107.9  13.39
                                           ff_hot     222  50.9 12.1  48.5 11.7   123.9 58.4 -128.0 -152.6    108.7 19.1    679.2   13.7   106.2  13.61
                                           ff_cold    166  45.4 24.0  54.0 18.7   153.8 54.7 -134.2 -162.4    142.8 18.8    608.0   15.8   109.3  13.49
                                           sf_hot     224  50.8 12.2  48.5 11.7   126.5 57.8 -130.0 -156.7    105.1 19.2    660.8   12.9   107.3  13.49
                                           fs_cold    164  45.8 24.6  53.6 19.6   160.8 54.5 -135.4 -165.4    143.1 19.0    612.0   15.8   110.0  13.35
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 782 to 205.1 kHz, 1298 to 130.7 kHz, 1380 to 124.5 kHz
                                           gate area 1698 um2, drawn area 17693 um2, 747 transistor instances; load lower pair 224 um2 a device, threshold sigma 1.25 mV
                                           tail 1 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 45.9 to 48.7 nA over the corners
                                           check-design gates: ss_cold: phase margin 53.5 deg is under 55 deg; ff_cold: phase margin 54.7 deg is under 55 deg; fs_cold: phase margin 54.5 deg is under 55 deg
                                           extraction allowances: tt: small step 13.8% is over 12.1%; ss_cold: phase margin 53.5 deg is not over 56.1 deg; ss_cold: small step 15.0% is over 12.1%; and 7 more
    100nA                  2418.74   2770  tt         204  23.0 18.4  75.6  5.9   133.9 63.7 -127.2 -158.9     17.3  7.1    643.0   10.4   105.3  13.55
                                           ss_cold    171  22.6 24.4  76.0  7.7   156.1 59.7 -135.7 -174.2     19.3  6.8    590.5   10.9   106.0  12.93
                                           ss_hot     219  26.4 12.8  71.9  5.0   133.2 63.6 -130.0 -165.5     15.1  6.3    669.0    9.4   104.9  13.49
                                           ff_hot     218  26.5 12.3  71.9  4.8   123.6 65.1 -125.1 -155.5     15.2  6.8    687.4   10.3   103.1  13.70
                                           ff_cold    166  22.7 24.3  76.0  7.6   152.5 61.6 -130.4 -164.3     20.1  7.3    616.6   11.8   105.7  13.59
                                           sf_hot     220  26.4 12.4  72.0  4.8   126.6 64.0 -127.7 -160.2     15.0  6.6    668.8    9.6   104.2  13.58
                                           fs_cold    164  23.1 24.9  75.6  7.9   161.4 61.2 -132.8 -169.8     20.2  6.9    620.7   11.4   106.8  13.44
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 1564 to 191.2 kHz, 2419 to 123.6 kHz, 2419 to 123.6 kHz
                                           gate area 8970 um2, drawn area 36329 um2, 2588 transistor instances; load lower pair 2208 um2 a device, threshold sigma 0.40 mV
                                           tail 2 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 91.7 to 97.2 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: all pass
    100nA_load256x         4175.03   4780  tt         156  39.2 18.4  60.7 29.1   134.5 48.8 -149.4 -178.1    207.6 15.0    643.7   17.1   109.1  13.55
                                           ss_cold    133  37.1 24.4  62.7 36.3   155.1 44.6 -156.9 -191.6    225.0 15.6    591.1   20.8   110.0  12.93
                                           ss_hot     169  44.3 12.8  55.5 24.9   129.5 47.5 -150.8 -181.9    177.1 16.1    669.8   18.2   108.4  13.49
                                           ff_hot     169  44.1 12.3  55.8 24.5   123.6 49.5 -147.6 -174.8    186.5 15.2    688.2   16.8   106.8  13.70
                                           ff_cold    130  37.2 24.3  62.6 36.2   154.9 46.4 -153.8 -184.5    248.5 14.6    617.2   19.9   109.9  13.59
                                           sf_hot     170  44.0 12.4  55.8 24.6   125.3 48.9 -148.7 -177.9    177.8 15.8    669.6   16.8   107.8  13.58
                                           fs_cold    128  37.8 24.9  62.1 36.7   160.8 44.9 -155.9 -188.4    249.0 15.0    621.3   21.6   110.7  13.44
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 1564 to 253.9 kHz, 3213 to 149.5 kHz, 4055 to 126.3 kHz
                                           gate area 2888 um2, drawn area 18954 um2, 1547 transistor instances; load lower pair 128 um2 a device, threshold sigma 1.66 mV
                                           tail 2 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 91.8 to 97.4 nA over the corners
                                           check-design gates: tt: phase margin 48.8 deg is under 55 deg; ss_cold: phase margin 44.6 deg is under 55 deg; ss_hot: phase margin 47.5 deg is under 55 deg; and 4 more
                                           extraction allowances: tt: phase margin 48.8 deg is not over 56.1 deg; tt: small step 17.1% is over 12.1%; ss_cold: phase margin 44.6 deg is not over 56.1 deg; and 11 more
    150nA                  3632.94   4160  tt         166  22.9 18.3  75.5  5.8   133.7 62.2 -130.2 -164.8     17.2  7.1    640.0   10.8   105.3  13.64
                                           ss_cold    140  22.5 24.3  76.0  7.7   155.8 58.0 -139.1 -180.8     19.2  6.8    587.5   11.5   106.1  13.02
                                           ss_hot     179  26.4 12.8  71.8  4.9   133.0 61.7 -133.7 -172.7     15.0  6.3    666.0    9.8   105.0  13.59
                                           ff_hot     178  26.5 12.2  71.9  4.7   123.5 63.7 -128.1 -161.4     15.2  6.8    684.4   10.6   103.2  13.80
                                           ff_cold    136  22.7 24.2  75.9  7.6   152.3 60.3 -133.1 -169.7     20.1  7.3    613.5   12.2   105.7  13.68
                                           sf_hot     180  26.4 12.3  71.9  4.8   126.5 62.5 -130.7 -166.1     15.0  6.6    665.8    9.9   104.2  13.68
                                           fs_cold    134  23.0 24.8  75.6  7.8   161.0 59.5 -136.1 -176.2     20.2  6.9    617.5   11.9   106.9  13.54
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 2346 to 190.9 kHz, 3624 to 123.7 kHz, 3629 to 123.7 kHz
                                           gate area 13451 um2, drawn area 53251 um2, 3840 transistor instances; load lower pair 3328 um2 a device, threshold sigma 0.33 mV
                                           tail 3 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 137.5 to 145.9 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: ff_cold: small step 12.2% is over 12.1%
    150nA_load256x         7980.96   9140  tt         163  23.8 18.3  76.0 49.4   133.9 55.8 -153.4 -198.3    329.5 10.6    640.7   10.3   107.8  13.64
                                           ss_cold    143  21.4 24.3  78.4 57.8   155.3 50.8 -162.2 -212.5    351.2 11.4    588.1   15.4   108.7  13.02
                                           ss_hot     172  28.6 12.8  71.3 43.9   131.0 52.7 -158.2 -205.7    280.0 11.9    666.8   13.4   107.1  13.59
                                           ff_hot     172  28.4 12.2  71.5 43.3   123.6 56.4 -152.1 -195.8    297.9 10.8    685.2    9.9   105.5  13.80
                                           ff_cold    140  21.4 24.2  78.4 57.9   154.4 53.7 -157.3 -204.5    395.3 10.3    614.1   12.6   108.5  13.68
                                           sf_hot     173  28.3 12.3  71.6 43.5   125.7 55.3 -153.7 -198.4    280.9 11.5    666.6   10.6   106.5  13.68
                                           fs_cold    138  21.9 24.8  78.0 58.2   161.6 51.2 -161.8 -211.7    396.5 10.7    618.2   15.6   109.3  13.54
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 2346 to 339.6 kHz, 6446 to 149.5 kHz, 7980 to 123.6 kHz
                                           gate area 4334 um2, drawn area 22002 um2, 2466 transistor instances; load lower pair 64 um2 a device, threshold sigma 2.35 mV
                                           tail 3 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 137.7 to 146.1 nA over the corners
                                           check-design gates: ss_cold: phase margin 50.8 deg is under 55 deg; ss_hot: phase margin 52.7 deg is under 55 deg; ff_cold: phase margin 53.7 deg is under 55 deg; and 1 more
                                           extraction allowances: tt: phase margin 55.8 deg is not over 56.1 deg; ss_cold: phase margin 50.8 deg is not over 56.1 deg; ss_cold: small step 15.4% is over 12.1%; and 7 more
    100nA_follower9.2uA    2418.74   2770  tt         204  23.0 18.4  75.6  5.9   133.9 63.9 -126.7 -158.0     17.3  7.1    643.0   10.3   105.3  15.02
                                           ss_cold    171  22.6 24.4  76.0  7.7   156.1 59.9 -135.2 -173.2     19.3  6.8    590.5   10.8   106.0  14.32
                                           ss_hot     219  26.4 12.8  71.9  5.0   133.3 63.8 -129.5 -164.5     15.1  6.3    669.0    9.3   104.9  14.96
                                           ff_hot     218  26.5 12.3  71.9  4.8   123.6 65.4 -124.7 -154.6     15.2  6.8    687.4   10.2   103.1  15.20
                                           ff_cold    166  22.7 24.3  76.0  7.6   152.5 61.8 -130.0 -163.4     20.1  7.3    616.6   11.7   105.7  15.06
                                           sf_hot     220  26.4 12.4  72.0  4.8   126.6 64.3 -127.2 -159.2     15.0  6.6    668.8    9.5   104.2  15.07
                                           fs_cold    164  23.1 24.9  75.6  7.9   161.4 61.4 -132.3 -168.8     20.2  6.9    620.7   11.4   106.8  14.89
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: none, the ratio of its base point
                                           gate area 8978 um2, drawn area 36329 um2, 2593 transistor instances; load lower pair 2208 um2 a device, threshold sigma 0.40 mV
                                           tail 2 x 1 um in a stack of 1, +0.1% off twice the side's current by its drawn IC; the input lower device carries 91.7 to 97.2 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: all pass
    follower point: 100nA, the quietest point that keeps every gate and every extraction allowance, with the follower at 9.2 uA, where the worst supply current was 13.70 uA
    pick: none; no point can keep every gate of check-design (UGB 120 kHz) and every extraction allowance, meet 200 nV/rtHz and keep 60 degrees at every corner. The lowest worst-corner noise is 170 nV/rtHz (100nA_load256x, 44.6 degrees), and the highest worst-corner margin 61.4 degrees (50nA, 310 nV/rtHz)

Every factor of the ladder keeps A1 and the window at 50 nA, so the round takes its top, 256 times (IC 4.1 for MN1), and the highest IC that keeps both lies above the ladder. No point keeps every gate and allowance, meets the noise row and keeps 60 degrees at every corner, so the round has no pick. The 150 nA point with the design's load comes nearest: it meets the row at every corner (134 to 180 nV/rtHz) and passes every gate of check-design, but its margin is 58.0 degrees at ss_cold and 59.5 degrees at fs_cold, under the 60 degrees of the pick, and its small step is 12.2% at ff_cold, 0.1 points over the allowance. It is the lowest-noise point that passes every gate. The findings of the round:

- With the design's load the noise falls as one over the square root of the current: 232 to 310 nV/rtHz at 50 nA, 164 to 220 at 100 nA and 134 to 180 at 150 nA. The margin falls from 61.4 to 66.6 degrees at 50 nA to 58.0 to 63.7 degrees at 150 nA, and the small step rises from 8.9% to 11.4% to 9.8% to 12.2%. The 50 and 100 nA points keep every gate and allowance.
- The load gives 72% to 76% of the noise power at every current with the design's load, as in the first round. The raised load takes it to 48% to 63% at 50 and 100 nA and lowers the noise by 23% to 28% (164 to 224 nV/rtHz at 50 nA, 128 to 170 at 100 nA), but at 150 nA the flicker part of the load's share (43% to 58%) leaves it within 4% of the design's load at the worst corner (138 to 173 nV/rtHz).
- The raised load moves the mirror pole from 15 to 20 kHz up to 105 to 397 kHz, near or past the UGB, and its pole-zero pair lags by 10.3 to 19.3 degrees at the UGB against 6.2 to 7.3 degrees with the design's load. Its margin is 44.6 to 58.4 degrees, under the 55 degree gate at three to seven corners at every current, and its threshold sigma of 1.25 to 2.35 mV before the gm ratio is over the load's 2.0 mV share of the offset budget at 150 nA.
- The driver's upper device grows with the current, from 1390 um at 50 nA to 4160 um at 150 nA with the design's load and to 9140 um with the raised load. The points hold 747 to 3840 transistor instances against 367 in the design, 1698 to 13451 um2 of gate area, and the layout generator places them in 17693 to 53251 um2, against 5845 um2 for the design and the 20000 um2 of the area row. The 100 and 150 nA points with the design's load would take 36329 and 53251 um2.
- Raising the follower from 8 to 9.2 uA on the 100 nA point adds 0.2 to 0.3 degrees of margin and takes the worst supply current from 13.70 to 15.20 uA, 0.2 uA over the 15 uA goal, because the rise at ff_hot is larger than the tt rise scaled by the worst supply current over tt's, which the study takes for it. The noise does not move.
- Gain stays at 103.1 to 110.7 dB and A1 at 62.7 to 67.9 dB at every point, the raised load's A1 higher than the design's.

