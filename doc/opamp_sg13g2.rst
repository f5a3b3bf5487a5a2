==================================
SG13G2 op-amp
==================================

1. Design
=========

The SG13G2 op-amp is the three-stage composite cascode op-amp in the complement of the SKY130 form: an NMOS composite input pair, a PMOS composite load, a PMOS composite driver over an NMOS current-source load, and a PMOS source follower in its own n-well tied to out. It has no compensation capacitor. It runs from 1.2 V with VCM at 0.80 V and a 1.0 uA reference drawn out of ibias, which enters through the PMOS diode MP6, so MP11 and MN11 give the NMOS reference of the tail and of the stage-2 load.

The first stage runs at 25 nA a side, the current that the first-stage study of section 5 found to give the lowest noise of the points that pass every gate of check-design. Every device whose gate or drain lies on n1 is a thick-oxide device: the input composite (MN1 to MN4), the composite load (MP1 to MP4) and the stage-2 driver (MP7, MP8). The stage-2 load MN7 and with it the NMOS reference MN11 and the tail MN5 are thick-oxide as well. The follower and the PMOS reference stay thin-oxide, because the window needs their low threshold.

This design meets every binding row of the specification and the project's own small-step row at the seven corners on the extracted netlist (section 8), and every row of the loop and ac benches at the 14 crossings of supply and temperature at each process corner (SG13G2 op-amp, crossings). ``signoff run signoff/opamp_sg13g2.toml`` at commit 36df7fc ends SIGNOFF OPEN on one planted sizing fault that the design cannot fail (section 9). The noise stretch row is missed at 244 to 359 nV/rtHz, against 370 to 561 nV/rtHz for the 8.5 nA design that it replaces (section 12).

2. Form and oxide
=================

Two probes on the thin-oxide first cut, recorded in the project plan (section 2.4), showed that its gain was limited by the device and not by the topology. Feeding the driver's gates from a unity buffer instead of from n1 raised A1 from 22.8 to 44.8 dB at ff_hot, which is the gate current of the thin-oxide driver. Swapping every NMOS, the stage-1 PMOS and the driver to their sg13_hv twins, with nothing resized, gave 107 to 112 dB at the seven corners on the schematic, but a phase margin near 39 degrees.

The IC tables give the intrinsic gain in weak inversion behind the second probe. The table gives gm/gds at IC 0.1, tt, a 2 um finger and VDS 0.6 V, as printed by ``test_weak_inversion_gain_of_the_sg13g2_devices`` at commit 1754b24 (paperpad kit characterisation, section 3).

==============  ==========  ==========
Device          L 1 um      L 4 um
==============  ==========  ==========
sg13_lv_nmos    40          59
sg13_hv_nmos    155         864
sg13_lv_pmos    1214        3230
sg13_hv_pmos    896         4225
==============  ==========  ==========

Both forms were sized again with the thick-oxide tables at the same ICs, lengths and ratios. The SKY130 form (tests/cases/opamp_sg13g2_pmos_input_hv.toml, ``paperpad check-design --kit sg13g2 --design`` at commit 4afb3f0) has a thick-oxide PMOS input whose VSG leaves no window at the low supply. Its lower edge reaches 0.27 V at sf_hot, set by the upper load device MP4, and its upper edge falls to 0.27 V at ss_cold, set by the tail MP5. The complement form holds a window from 0.74 V to 0.94 V over the seven corners (section 4), so it is kept.

The device that sets R2 is chosen for the n2 pole. An sg13_hv_nmos at L 1 um and IC 0.7 gives an R2 for A2 of 39.7 to 40.9 dB from 32 um, and the n2 pole stays at 2.49 to 3.53 times the UGB on the schematic (section 6). MN11 and MN5 share its model, length and finger, so the tail is a stack of 5 unit fingers.

The driver's VSG at ss_cold is held to 0.70 V or less, because it sets n1 and with it the upper edge of the window. The lower driver device runs at IC 0.15 for a VSG of 0.684 V at ss_cold. The upper driver device does not set R2, so its ratio is set by its other role: its gate-drain capacitance between n1 and n2 is the loop's Miller capacitance. The study drew it in 2 um fingers at the ratio that puts the lowest schematic UGB of the seven corners 3% over the 225 kHz of the plan (section 2.4 of the plan), which at 25 nA is 6.75 (1040 um).

The input composite's lower devices sit at IC 0.1 and the load's at IC 0.03. Each input lower device has 32 um2 of gate, over the 24 um2 that the plan asks for the thick-oxide offset budget (section 2.6 of the plan), and each load lower device 208 um2. Section 5.1 gives the reason for IC 0.1 in place of the study's 0.03.

3. Sizes
========

Every device is drawn in unit fingers, and the netlist writes each finger as its own instance, 1233 in all. The table below is the header of cells/opamp_sg13g2.spice, written by ``paperpad size --kit sg13g2`` at commit 370d3d7 from designs/opamp_sg13g2.toml. I0 is read from the IC tables at tt at each device's own VDS and VSB. MN3, MN4, MP3 and MP4 take the sizes of MN1, MN2, MP1 and MP2.

======  =====  ======  =======  ======  ======  ======  ========  ========  ============  ==========================
Device  L um   Finger  Fingers  Series  W um    ID nA   IC asked  IC drawn  Model         Role
======  =====  ======  =======  ======  ======  ======  ========  ========  ============  ==========================
MP6     0.50   1.00    28       1       28.0    1000    0.145     0.144     sg13_lv_pmos  reference diode
MP10    0.50   1.00    222      1       222.0   8000    0.145     0.145     sg13_lv_pmos  follower source
MP11    0.50   1.00    14       1       14.0    500     0.145     0.144     sg13_lv_pmos  NMOS reference leg
MN11    1.00   2.00    2        1       4.0     500     0.7       0.701     sg13_hv_nmos  NMOS reference diode
MN5     1.00   2.00    1        5       2.0     50      0.7       0.701     sg13_hv_nmos  tail
MN7     1.00   2.00    16       1       32.0    4000    0.7       0.701     sg13_hv_nmos  stage-2 load, sets R2
MN1     4.00   2.00    4        1       8.0     25      0.1       0.0992    sg13_hv_nmos  input composite, lower
MN2     2.00   2.00    19       1       38.0    25      0.01      0.0101    sg13_hv_nmos  input composite, upper
MP1     4.00   2.00    26       1       52.0    25      0.03      0.0297    sg13_hv_pmos  load composite, lower
MP2     2.00   2.00    64       1       128.0   25      0.006     0.00599   sg13_hv_pmos  load composite, upper
MP7     0.50   1.00    184      1       184.0   4000    0.15      0.15      sg13_hv_pmos  stage-2 driver, lower
MP8     0.40   2.00    520      1       1040.0  4000    0.0222    0.0222    sg13_hv_pmos  stage-2 driver, upper
MP9     0.50   2.00    16       1       32.0    8000    1         0.978     sg13_lv_pmos  source follower
======  =====  ======  =======  ======  ======  ======  ========  ========  ============  ==========================

4. Common-mode window and stage gains
=====================================

``paperpad check-design --kit sg13g2`` at commit 36df7fc sweeps the input in unity feedback from the supply down in 10 mV steps at every corner. The table gives the window of each corner and, at VCM, the driver's VSG, n1 - x, the least saturation margin, the stage gains at 0.1 Hz and the n2 pole (where A2 falls 3 dB with n1 driven).

=======  =======  =======  ========  =========  ================  ======  ======  =======
Corner   Low V    High V   VSG7 mV   n1 - x mV  Least margin mV   A1 dB   A2 dB   p2 kHz
=======  =======  =======  ========  =========  ================  ======  ======  =======
tt       0.660    1.080    535       486        114 (MN5)         67.6    40.4    813
ss_cold  0.740    0.950    684       645        50 (MN5)          67.1    39.7    897
ss_hot   0.660    0.940    512       455        110 (MN5)         65.0    40.0    594
ff_hot   0.570    0.940    385       327        149 (MP10)        65.7    40.9    720
ff_cold  0.650    1.230    555       515        122 (MN5)         67.8    40.6    1155
sf_hot   0.640    0.940    416       358        127 (MN5)         66.1    40.7    674
fs_cold  0.670    1.220    653       614        104 (MN5)         67.8    39.9    1037
=======  =======  =======  ========  =========  ================  ======  ======  =======

The tail MN5 sets every lower edge, and the upper input device MN4 or the follower source MP10 every upper edge. VCM of 0.80 V lies 60 mV inside the lower edge at ss_cold and 140 mV inside the upper edge at ss_hot, ff_hot and sf_hot. The input devices at IC 0.1 need a larger VGS than at 0.03, which lifted the lower edge at ss_cold from 0.71 V to 0.74 V and moved VCM from 0.78 V to 0.80 V. Every device runs within a factor of 3 of the IC asked at every corner.

5. First-stage current
======================

``paperpad study --kit sg13g2`` at commit 63ed5cb, run on the earlier design of section 12 (8.5 nA a side), sizes it again at 8.5, 25, 50 and 100 nA a side, with the input pair, the load and the tail scaled at the ICs of the design file, each with the load's lower device as designed (L 4 um, IC 0.03) and raised (L 8 um, IC 0.3, which keeps 38% to 44% of the gate area). At every point the driver's upper device MP8, drawn in 2 um fingers, is sized so that the lowest schematic UGB of the seven corners lies 3% over the 225 kHz gate of the plan (section 5 of the plan): a loop run of the design's own point (MP8 at ratio 4.5 in 2 um fingers, lowest UGB 128.4 kHz) sets where each point starts, and three rounds of the loop bench follow. The stage-2 and follower currents stay as designed. The printout below gives, at each corner, the input noise at 1 kHz, the shares of the input pair and of the load in it with the flicker part of each share, UGB, phase margin, the loop phase at 2 and 4 times the UGB, the poles of the mirror node d1 and of the tail node from gm over C at the operating point, the small step's overshoot, gain and IDD. Each point gives its driver ratio and width, the rounds of its driver sizing, the gate area and threshold sigma of the load's lower pair, and every gate of check-design at 225 kHz that it misses.

::

    first-stage current a side and load, with the driver's upper device sized to 225 kHz, against the figures of the schematic at every corner
    point           ratio    W um  corner    vn nV  pair%  1/f%  load%  1/f%  UGB kHz    PM   ph2x   ph4x mirr kHz tail kHz     step% gain dB  IDD uA
    8.5nA_design     2.16     332  tt          469   54.7  18.5   45.3   2.1    275.8  63.6 -125.4 -148.3     57.6  12718.3      13.6   108.1   13.47
                                   ss_cold     390   55.4  21.8   44.6   2.7    328.2  62.1 -127.8 -152.1     71.1  11915.5      14.3   107.1   12.96
                                   ss_hot      561   54.3  17.1   45.7   1.8    238.5  63.8 -126.0 -149.9     46.4  11501.0      12.8   103.2   13.38
                                   ff_hot      538   54.0  15.9   46.0   1.7    235.4  65.1 -122.9 -144.4     47.5  12870.1      13.2   106.0   13.68
                                   ff_cold     370   55.1  20.8   44.9   2.6    334.8  63.2 -125.0 -147.2     75.3  13139.9      14.7   109.0   13.60
                                   sf_hot      554   54.3  16.8   45.7   1.7    232.2  64.5 -124.3 -146.6     46.7  11853.4      12.7   106.4   13.55
                                   fs_cold     375   55.2  21.1   44.8   2.8    343.5  62.6 -126.6 -150.3     74.5  12828.1      14.7   108.2   13.40
                                   driver rounds, ratio to lowest UGB: 2.49 to 206.1 kHz, 2.22 to 226.6 kHz, 2.16 to 232.2 kHz
                                   load lower pair 72 um2 a device, threshold sigma 0.79 mV; check-design gates: all pass
    8.5nA_raised     2.77     426  tt          463   56.2  18.5   43.8   4.6    274.2  51.4 -139.0 -162.0    163.0  12714.5      20.9   108.2   13.47
                                   ss_cold     384   57.2  21.8   42.7   5.6    324.1  50.6 -140.7 -165.2    188.0  11911.0      21.5   107.3   12.96
                                   ss_hot      554   55.7  17.0   44.3   4.1    236.9  51.5 -139.4 -163.5    137.3  11499.0      20.5   103.8   13.38
                                   ff_hot      531   55.4  15.8   44.6   3.8    235.0  52.3 -137.1 -158.4    142.0  12866.7      20.5   106.5   13.68
                                   ff_cold     363   57.0  20.8   43.0   5.4    331.8  51.3 -138.7 -160.5    199.9  13134.8      21.6   109.1   13.60
                                   sf_hot      547   55.6  16.8   44.3   3.9    232.1  52.1 -138.0 -160.5    138.8  11850.6      19.8   106.9   13.55
                                   fs_cold     368   57.1  21.1   42.9   5.7    338.2  50.7 -139.9 -163.2    197.1  12823.2      22.2   108.4   13.40
                                   driver rounds, ratio to lowest UGB: 2.49 to 249.1 kHz, 2.68 to 237.4 kHz, 2.78 to 231.4 kHz
                                   load lower pair 32 um2 a device, threshold sigma 1.18 mV; check-design gates: tt: phase margin 51.4 deg is under 55 deg; ss_cold: phase margin 50.6 deg is under 55 deg; ss_hot: phase margin 51.5 deg is under 55 deg; and 4 more
    25nA_design      6.75    1040  tt          269   54.2  17.0   45.8   2.2    275.2  60.7 -130.6 -158.6     59.5  12980.6      15.4   108.4   13.50
                                   ss_cold     224   54.8  20.0   45.1   2.8    328.0  59.2 -133.2 -162.7     73.3  12053.0      16.4   107.3   12.99
                                   ss_hot      322   53.9  15.6   46.1   1.9    238.6  60.6 -131.9 -161.8     48.0  11722.8      14.7   104.3   13.41
                                   ff_hot      309   53.6  14.5   46.4   1.7    235.0  62.2 -128.2 -154.8     49.2  13233.9      14.7   106.6   13.71
                                   ff_cold     212   54.6  19.2   45.4   2.7    334.0  60.6 -129.7 -156.2     77.9  13371.5      16.3   109.0   13.63
                                   sf_hot      318   53.8  15.4   46.1   1.8    231.6  61.6 -129.6 -157.2     48.2  12108.3      14.3   107.0   13.58
                                   fs_cold     215   54.7  19.4   45.3   2.9    343.7  59.8 -131.8 -160.5     77.0  13034.5      16.6   108.3   13.42
                                   driver rounds, ratio to lowest UGB: 7.33 to 215.9 kHz, 6.83 to 229.4 kHz, 6.75 to 231.6 kHz
                                   load lower pair 208 um2 a device, threshold sigma 0.46 mV; check-design gates: all pass
    25nA_raised      8.86    1366  tt          265   55.9  17.0   44.1   5.3    273.7  48.1 -146.0 -174.8    181.0  12975.4      23.8   108.6   13.50
                                   ss_cold     220   56.9  20.0   43.1   6.5    323.3  47.3 -147.7 -178.0    207.4  12047.2      24.6   107.5   12.99
                                   ss_hot      317   55.4  15.6   44.5   4.8    236.7  47.7 -147.2 -178.0    152.6  11720.1      23.9   104.8   13.41
                                   ff_hot      304   55.1  14.5   44.8   4.4    234.9  48.9 -144.3 -171.4    158.4  13229.1      23.3   107.2   13.71
                                   ff_cold     208   56.7  19.2   43.3   6.2    331.2  48.4 -144.9 -171.7    221.3  13364.7      24.0   109.1   13.63
                                   sf_hot      313   55.4  15.4   44.6   4.5    231.8  48.7 -145.2 -173.8    154.5  12104.4      22.7   107.5   13.58
                                   fs_cold     211   56.8  19.4   43.2   6.6    338.0  47.5 -146.7 -175.6    218.0  13028.0      25.2   108.4   13.42
                                   driver rounds, ratio to lowest UGB: 7.33 to 264.5 kHz, 8.37 to 241.2 kHz, 8.85 to 232.0 kHz
                                   load lower pair 80 um2 a device, threshold sigma 0.75 mV; check-design gates: ss_hot: VCM 0.780 V lies over 0.770 V (window 0.610 to 0.820 V, upper edge set by MN2); tt: phase margin 48.1 deg is under 55 deg; ss_cold: phase margin 47.3 deg is under 55 deg; and 5 more
    50nA_design     17.53    2702  tt          173   55.0  20.3   44.9   2.7    275.8  56.0 -137.4 -172.0     74.2  12956.0      18.5   108.7   13.57
                                   ss_cold     144   55.7  23.6   44.2   3.5    327.0  54.4 -140.0 -176.0     90.7  11936.3      20.0   107.6   13.05
                                   ss_hot      206   54.6  18.7   45.3   2.3    238.1  55.3 -139.8 -177.1     59.9  11863.4      18.6   105.2   13.48
                                   ff_hot      197   54.3  17.5   45.6   2.2    235.8  57.3 -135.2 -168.4     61.7  13257.5      17.6   107.2   13.79
                                   ff_cold     136   55.5  22.8   44.4   3.4    336.4  56.2 -135.7 -167.7     97.2  13080.8      18.9   109.1   13.70
                                   sf_hot      204   54.6  18.5   45.3   2.2    231.7  56.7 -136.6 -170.9     60.3  12223.2      17.5   107.5   13.65
                                   fs_cold     138   55.6  23.0   44.4   3.6    345.0  55.1 -138.6 -173.6     95.9  12791.5      19.9   108.4   13.49
                                   driver rounds, ratio to lowest UGB: 14.7 to 269.5 kHz, 17.1 to 237.1 kHz, 17.5 to 231.9 kHz
                                   load lower pair 416 um2 a device, threshold sigma 0.33 mV; check-design gates: ss_cold: phase margin 54.4 deg is under 55 deg
    50nA_raised     23.29    3590  tt          170   57.0  20.3   43.0   6.0    273.8  44.8 -153.8 -189.8    201.1  12950.3      26.7   108.7   13.57
                                   ss_cold     141   58.0  23.6   41.9   7.2    321.1  43.9 -155.4 -192.4    229.0  11930.1      27.8   107.7   13.05
                                   ss_hot      203   56.4  18.7   43.5   5.3    236.2  43.5 -156.4 -195.0    170.2  11860.4      28.1   105.6   13.48
                                   ff_hot      194   56.1  17.5   43.8   5.0    235.8  45.4 -152.4 -187.1    176.9  13252.1      26.1   107.5   13.79
                                   ff_cold     133   57.9  22.8   42.1   6.9    332.1  45.8 -151.4 -184.4    245.1  13073.7      25.8   109.2   13.70
                                   sf_hot      200   56.3  18.5   43.6   5.0    231.8  45.2 -153.4 -189.4    172.3  12218.7      25.8   107.8   13.65
                                   fs_cold     135   57.9  23.0   42.0   7.3    338.1  44.3 -154.1 -189.9    241.3  12784.6      27.9   108.5   13.49
                                   driver rounds, ratio to lowest UGB: 14.7 to 321.6 kHz, 20.4 to 255.0 kHz, 23.1 to 233.0 kHz
                                   load lower pair 176 um2 a device, threshold sigma 0.51 mV; check-design gates: ss_hot: VCM 0.780 V lies over 0.770 V (window 0.610 to 0.820 V, upper edge set by MN2); tt: phase margin 44.8 deg is under 55 deg; ss_cold: phase margin 43.9 deg is under 55 deg; and 5 more
    100nA_design    35.09    5408  tt          121   54.9  20.2   44.9   2.8    276.5  48.0 -152.3 -196.9     75.9   9337.6      28.4   108.7   13.69
                                   ss_cold     101   55.6  23.4   44.2   3.6    325.2  46.4 -154.8 -200.1     92.2   8625.1      31.0   107.6   13.16
                                   ss_hot      145   54.5  18.6   45.2   2.4    236.6  46.5 -156.0 -202.3     61.0   8490.0      30.4   105.4   13.60
                                   ff_hot      138   54.2  17.5   45.5   2.2    237.4  49.4 -150.2 -193.8     63.4   9548.1      26.8   107.3   13.91
                                   ff_cold      95   55.5  22.9   44.4   3.5    341.4  49.1 -149.3 -191.9    100.2   9554.6      27.4   109.1   13.82
                                   sf_hot      143   54.5  18.4   45.3   2.2    231.7  48.7 -151.7 -196.0     61.6   8763.1      27.1   107.6   13.78
                                   fs_cold      97   55.5  23.0   44.4   3.7    347.5  47.2 -153.4 -198.4     98.6   9319.7      30.5   108.4   13.61
                                   driver rounds, ratio to lowest UGB: 29.3 to 269.8 kHz, 34.1 to 237.0 kHz, 35.1 to 232.0 kHz
                                   load lower pair 824 um2 a device, threshold sigma 0.23 mV; check-design gates: tt: phase margin 48.0 deg is under 55 deg; ss_cold: phase margin 46.4 deg is under 55 deg; ss_hot: phase margin 46.5 deg is under 55 deg; and 4 more
    100nA_raised    46.65          void: ngspice failed in build/study/sg13g2/100nA_raised/final/size/sg13g2/tt: exit code -15
    pick: none; no point passes every gate of check-design (UGB 225 kHz), meets 200 nV/rtHz and keeps 60 degrees at every corner. The lowest worst-corner noise is 145 nV/rtHz (100nA_design, 46.4 degrees), and the highest worst-corner margin 62.1 degrees (8.5nA_design, 561 nV/rtHz)

The run did not reach the 100 nA point with the raised load. Its driver, at a ratio of 46.65 (about 7200 um), made every run of it the slowest of the study, so its ngspice runs were stopped as they started, to end the run within the session, and it stands void with the stop as its reason (exit code -15). The second round (section 5.2) ran every one of its points to the end. The run's build folder was given by --build on the machine, and its absolute path is shortened to build/ in the void line.

No point passes every gate of check-design at 225 kHz, meets the noise row and keeps 60 degrees at every corner. The lowest worst-corner noise is 145 nV/rtHz at 100 nA a side, with 46.4 degrees; the highest worst-corner margin is 62.1 degrees at 8.5 nA, with 561 nV/rtHz. The findings of the run:

- The signed-off current passes the 225 kHz gate once the driver is sized to it. At 8.5 nA a ratio of 2.16 (MP8 332 um in 2 um fingers, against 685 um in the design) gives 232.2 to 343.5 kHz at 62.1 to 65.1 degrees, and every gate of check-design holds. The margin stays where it was at a ratio of 4.5 (62.4 to 64.3 degrees, section 12.1) with the smaller Miller capacitance.
- At 25 nA a ratio of 6.75 (1040 um) keeps every gate at 59.2 to 62.2 degrees, with 212 to 322 nV/rtHz. It is the lowest worst-corner noise of the points that pass every gate, 59.2 degrees at ss_cold short of the 60 degrees of the plan's pick, and the design of this report starts from it (section 5.1).
- At 50 nA (2702 um) the noise is 136 to 206 nV/rtHz, over the row at ss_hot and sf_hot, and the margin 54.4 to 57.3 degrees, under the 55 degree gate at ss_cold. At 100 nA (5408 um) the noise meets the row at every corner (95 to 145 nV/rtHz), but the margin is 46.4 to 49.4 degrees. The noise falls as one over the square root of the current, so the row needs about 53 nA a side at ss_hot, where the worst-corner margin would be about 54 degrees.
- The margin falls with the first-stage current although the driver holds the UGB: the loop phase at twice the UGB goes from -123 to -128 degrees at 8.5 nA to -149 to -156 degrees at 100 nA, while the mirror pole rises only from 46 to 75 kHz to 61 to 100 kHz and the tail pole stays at 8.4 MHz or more. The lag past the UGB grows with the driver's width; the study prints only the d1 and tail poles, so it does not show which node carries that lag.
- The pair gives 54% to 58% of the noise power and the load 42% to 46%, with flicker parts of 14% to 24% and 2% to 7%. On the signed-off design at tt the pair's white part agrees with 2 x 2 q ID / gm^2 within 1% (``test_pair_noise_share_against_the_weak_inversion_floor``).
- The raised load does not pay. It lowers the noise by 1% to 2%, moves the mirror pole to 137 to 245 kHz, near the UGB, and costs 11 to 13 degrees of margin at every current. At 25 and 50 nA the upper edge of the window at ss_hot falls to 0.820 V, set by MN2, so VCM lies inside the 50 mV edge margin.
- The small step follows the margin: 12.7% to 14.7% at 8.5 nA, 14.3% to 16.6% at 25 nA, 17.5% to 20.0% at 50 nA and 26.8% to 31.0% at 100 nA with the design's load, all on the schematic. The extracted layout adds to it (sections 5.1 and 8).
- The gain stays at 103.2 to 109.2 dB and the supply current at 12.96 to 13.91 uA at every point.

The study before this one, ``paperpad study --kit sg13g2`` at commit aba46d2, kept the driver of the design at every current and ran the loop, ac, op and noise benches at tt and ff_hot.

=========  =======  ======  ======  ========  ========  ======  ======  ========
nA a side  Corner   A1 dB   A2 dB   Gain dB   UGB kHz   PM deg  IDD uA  vn 1 kHz
                                                                        nV/rtHz
=========  =======  ======  ======  ========  ========  ======  ======  ========
8.5        tt       68.9    40.0    108.8     153.4     63.4    13.47   469
8.5        ff_hot   66.5    40.5    106.9     130.4     64.3    13.68   538
25         tt       68.2    40.0    108.1     388.6     58.4    13.50   269
25         ff_hot   65.9    40.5    106.4     333.2     60.2    13.71   309
50         tt       68.1    40.0    108.0     897.0     40.5    13.57   173
50         ff_hot   66.0    40.5    106.5     782.5     43.1    13.79   197
100        tt       68.0    40.0    108.0     1731.9    -8.7    13.69   121
100        ff_hot   66.0    40.5    106.4     1568.1    -10.0   13.91   138
=========  =======  ======  ======  ========  ========  ======  ======  ========

In that study A1 and the supply current hardly moved, because gm and gds of weak-inversion devices both scale with the current. The UGB rose with gm1 against the same Miller capacitance, so the phase margin fell, and the noise row (200 nV/rtHz) was met only from 50 nA a side, where the margin was gone. The present study sizes the driver to the gate at each current instead.

5.1 From the study's pick to the layout
---------------------------------------

The 25 nA point with the design's load passes every gate of check-design with 59.2 to 62.2 degrees on the schematic, short of the 60 degrees of the plan's pick, and of the points that pass every gate it has the lowest noise. The plan's rule then takes it. Its layout did not keep the margin. The table gives the extracted phase margin, the small step's overshoot and the coupling of inp to n1 at each step from the study's point to this design, each over the seven corners.

=======  =====================================================  ============  ============  ========
Commit   Design and layout                                      PM deg        Step %        inp-n1
                                                                                            fF
=======  =====================================================  ============  ============  ========
1554d23  8.5 nA design of section 12, n1 and n2 kept off the    48.0 to 50.5  25.1 to 28.2  4.3
         tracks beside inp, inn, ibias and out
d3d39f8  the study's 25 nA point, same layout rules             38.8 to 42.0  59.7 to 66.6  12.6
9d3d667  and the composites' inner nodes off every gate bar     44.3 to 47.4  50.0 to 56.8  19.4
370d3d7  and MN1, MN3 at IC 0.1, VCM 0.80 V                     58.6 to 60.9  12.4 to 15.9  7.0
=======  =====================================================  ============  ============  ========

The rows of d3d39f8 and 370d3d7 come from ``signoff run signoff/opamp_sg13g2.toml``, the others from ``signoff run signoff/opamp_sg13g2.toml --only drc,lvs,pex`` followed by ``signoff sim signoff/opamp_sg13g2.toml loop`` and ``smallstep``, each at its commit, and every coupling from ``paperpad couplings --kit sg13g2`` on the same extraction.

Two effects took the margin. First, the extracted UGB lies well over the schematic's: 313.6 to 456.9 kHz at d3d39f8 against 231.6 to 343.7 kHz, and 375.8 to 534.5 kHz against 231.0 to 337.2 kHz (1.56 to 1.65 times) at 370d3d7. The kit's sg13_hv_pmos model sets the gate overlap length to 34.7 nm for a schematic instance (pre_layout=1, its default) and to 10.7 nm for an extracted one (pre_layout=0, as Magic writes it), so the gate-drain capacitance of MP8, which sets the dominant pole, is about three times smaller after extraction, and the extraction adds only 36.8 fF of wiring between n1 and n2. On a copy of the extraction of d3d39f8 with every wiring capacitor taken out, the loop bench gave 952 kHz at ss_cold against 328 kHz on the schematic. Second, the node x between the lower and upper input devices carries only the first-stage current, so its pole lies within a few times the UGB, and the layout put the gate bars of MN1 and of MN3 and MN4 beside it (inn to xa 70 fF, inp to xb 103 fF at d3d39f8). On the same copy, taking out the capacitors of xa and xb raised the margin at ss_cold from 38.8 to 49.2 degrees. Both runs on the edited copies were made by a script kept outside the repository.

The same rules took the 8.5 nA design from the 53.8 to 56.4 degrees of its sign-off to the row of 1554d23, because MN4 then turned its gate bar from n1 to xb. The layout now keeps xa, xb, ya and yb off every gate bar (section 7), which gave the row of 9d3d667. The input composite's lower devices then went from IC 0.03 to 0.1. That keeps the composite's ratio of 10 and with it A1 (65.0 to 67.8 dB), but the upper devices need a third of the width (38 um against 128 um) and the lower devices a third of the drain area, so x carries about a third of the capacitance. The cost is noise, 244 to 359 nV/rtHz against 212 to 322 nV/rtHz at d3d39f8, because the smaller input devices have more flicker noise, and offset, -5.2 to 4.5 mV at 3 sigma against -2.2 to 2.4 mV. Probes on working copies that were not committed, so their figures are not given here, shortened or narrowed the upper input devices instead (L 1 um or 0.5 um, ratios 4 to 8). Those that met the small-step row took A1 under the 50 dB gate of check-design at one corner or more, and those at ratios of 7 to 10 with L 1 um, whose A1 was not run, missed the small-step row. A longer lower device at IC 0.1 (L 8 um) added drain area to x and missed it as well.

5.2 Second round of the study
-----------------------------

The second round sizes the design of this report again at 55, 75 and 100 nA a side, each with the input composite's lower devices MN1 and MN3 at IC 0.05 and at the design's 0.1, the upper devices keeping the composite's ratio of 10. The pair, the load and the tail are scaled at the ICs of the design file, and the driver's upper device MP8 is drawn in 10 um fingers at L 0.4 um and sized so that the lowest schematic UGB of the seven corners lies 3% over the 225 kHz gate: a loop run of the design's own point sets where each point starts, and three rounds of the loop bench follow at the three corners of the lowest UGB in that run. Every bench starts from nodesets of the point's own netlist. The printout adds to the first round's figures the loop bench run again with every transistor at pre_layout=0 (UGB0 and PM0), the lag of the mirror's pole-zero pair at each corner's UGB, the gate area, the area of the box that the layout generator places for the point's netlist, the count of transistor instances, the tail's units with the current that MN1 carries at each corner, and the extraction allowances of plan section 2.8. On SG13G2 those allowances are a margin of 50 degrees or more at pre_layout=0 and a schematic small step of 12.5% or less (the 18% row less the 5.5 points that extraction added at 370d3d7, section 5.1).

The tail MN5 mirrors MN11 at the same IC, so its current is set by its whole units, not by the current asked. A first run, ``paperpad study --kit sg13g2`` at commit 21217f8, drew the tail in the design's 2 um unit, and the node run showed MN1 carrying about 58 nA at tt where 55 and 75 nA were asked and about 118 nA where 100 nA was asked, because two units in a stack carry 125 nA and one unit 250 nA. The study now draws the tail in the finger that the tables hold at its length whose whole units come nearest its IC, the design's own finger first and the kit's minimum finger left out: a second run drew the 100 nA tail in four 0.3 um fingers, 9.9% off at tt, and MN1 then carried 36.6 to 84.6 nA over the corners, because the narrow fingers' threshold moves against MN11's 2 um fingers from corner to corner. In the round below the 55 nA tail is a stack of two 2 um units (13.5% over at tt by its drawn IC), the 75 nA tail one 1 um finger (2.0% under) and the 100 nA tail one 2 um unit (24.9% over), and MN1 carries 52.5 to 61.3 nA, 70.7 to 91.1 nA and 105.8 to 125.2 nA over the corners. The study's points keep the names of the currents asked, and the findings below give the currents carried.

The round ran as ``paperpad study --kit sg13g2`` at commit 69f2ae3, whose tail rule gave the 55 and 75 nA points the tails above, and ``paperpad study --kit sg13g2 --resume --again 100nA_in0.05,100nA_in0.1`` at commit b96ab5f ran the two 100 nA points again with the minimum finger left out, ran the follower point and printed the table below. The run's build folder was given by --build on the machine.

::

    second round: first-stage current a side and second axis, with the driver's upper device sized to 225 kHz, against the figures of the schematic at every corner
    point                    ratio   W um  corner   vn nV pair% 1/f% load% 1/f% UGB kHz   PM   UGB0  PM0   ph2x   ph4x mirr kHz  lag tail kHz  step% gain dB IDD uA
    55nA_in0.05              16.31   2720  tt         179  57.2 27.8  42.7  2.5   274.8 60.6    787 36.5 -129.5 -158.8     68.6 12.5  15487.2   14.2   108.8  13.57
                                           ss_cold    151  58.2 31.6  41.8  3.2   324.8 59.3    909 34.1 -131.6 -162.1     84.2 12.9  14060.5   15.1   107.6  13.05
                                           ss_hot     213  56.7 25.8  43.2  2.1   237.8 60.1    663 32.5 -131.6 -163.6     55.4 11.9  14557.5   14.0   105.3  13.48
                                           ff_hot     204  56.3 24.3  43.6  2.0   235.4 61.7    684 38.4 -127.8 -156.0     56.9 12.2  15950.2   13.7   107.2  13.79
                                           ff_cold    142  57.9 30.6  42.1  3.1   333.6 60.7    972 40.2 -128.0 -154.8     90.0 13.3  15125.6   14.6   109.2  13.71
                                           sf_hot     210  56.7 25.6  43.2  2.0   231.0 61.3    664 36.9 -128.8 -157.9     55.7 12.2  14922.8   13.6   107.5  13.65
                                           fs_cold    144  57.9 30.9  42.0  3.3   342.7 59.8    975 35.8 -130.5 -160.1     88.9 12.9  14860.1   15.0   108.5  13.50
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 13.99 to 264.2 kHz, 15.95 to 235.5 kHz, 16.24 to 232.5 kHz
                                           gate area 4344 um2, drawn area 28648 um2, 1352 transistor instances; load lower pair 456 um2 a device, threshold sigma 0.31 mV
                                           tail 1 x 2 um in a stack of 2, +13.5% off twice the side's current by its drawn IC; the input lower device carries 52.7 to 61.3 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: tt: phase margin 36.5 deg at pre_layout=0 is under 50 deg; tt: small step 14.2% is over 12.5%; ss_cold: phase margin 34.1 deg at pre_layout=0 is under 50 deg; and 11 more
    55nA_in0.1               15.97   2660  tt         195  61.3 40.4  38.6  2.5   274.5 64.1    796 44.5 -122.6 -145.8     69.0 12.6  19181.7   11.9   108.1  13.57
                                           ss_cold    167  62.4 44.4  37.6  3.2   320.7 62.9    909 42.7 -124.2 -148.0     84.7 13.0  17306.4   12.6   106.9  13.05
                                           ss_hot     230  60.7 38.3  39.2  2.1   238.4 63.7    674 40.5 -124.5 -150.1     55.7 11.9  18544.7   11.8   105.5  13.48
                                           ff_hot     219  60.0 36.4  39.9  2.0   236.4 65.0    694 45.8 -121.4 -143.9     57.2 12.2  19804.9   11.6   106.8  13.79
                                           ff_cold    157  62.0 43.3  38.0  3.1   330.3 64.0    970 48.1 -121.4 -142.1     90.4 13.4  18235.9   12.3   108.4  13.71
                                           sf_hot     227  60.6 38.0  39.3  2.0   231.6 64.7    673 44.6 -122.1 -145.2     56.0 12.2  18885.1   11.5   107.1  13.65
                                           fs_cold    159  62.1 43.6  37.9  3.3   339.1 63.3    976 44.0 -123.4 -146.7     89.4 13.0  18008.0   12.5   107.7  13.50
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 13.99 to 260.1 kHz, 15.7 to 235.4 kHz, 15.98 to 231.6 kHz
                                           gate area 3856 um2, drawn area 25981 um2, 1246 transistor instances; load lower pair 456 um2 a device, threshold sigma 0.31 mV
                                           tail 1 x 2 um in a stack of 2, +13.5% off twice the side's current by its drawn IC; the input lower device carries 52.5 to 61.2 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: tt: phase margin 44.5 deg at pre_layout=0 is under 50 deg; ss_cold: phase margin 42.7 deg at pre_layout=0 is under 50 deg; ss_cold: small step 12.6% is over 12.5%; and 6 more
    75nA_in0.05              19.41   3230  tt         155  56.6 26.3  43.0  2.4   298.2 58.4    827 28.5 -135.2 -170.8     66.5 11.5  10882.6   16.1   108.6  13.61
                                           ss_cold    123  58.5 33.2  41.3  3.6   407.0 54.9   1074 21.4 -141.6 -182.3     94.8 11.9  10496.1   19.5   107.4  13.11
                                           ss_hot     192  55.6 22.9  43.8  1.9   237.0 58.7    641 27.2 -135.9 -171.9     49.0 10.8   9739.4   15.5   105.0  13.50
                                           ff_hot     181  55.4 21.9  44.2  1.8   240.6 60.3    682 32.4 -132.0 -164.8     51.7 11.1  10887.9   14.9   107.0  13.81
                                           ff_cold    114  58.4 33.0  41.4  3.6   435.0 56.6   1220 26.0 -137.7 -175.9    105.2 12.2  11437.3   18.1   108.9  13.77
                                           sf_hot     189  55.6 22.8  43.9  1.8   231.8 60.0    650 31.4 -132.8 -166.1     49.6 11.1  10039.0   14.7   107.3  13.68
                                           fs_cold    116  58.4 33.1  41.4  3.8   442.2 55.2   1190 21.8 -141.0 -182.1    103.0 11.9  11205.3   19.4   108.3  13.57
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 19.07 to 234.9 kHz, 19.34 to 232.4 kHz, 19.41 to 231.8 kHz
                                           gate area 5641 um2, drawn area 34377 um2, 1622 transistor instances; load lower pair 616 um2 a device, threshold sigma 0.27 mV
                                           tail 1 x 1 um in a stack of 1, -2.0% off twice the side's current by its drawn IC; the input lower device carries 71.1 to 91.1 nA over the corners
                                           check-design gates: ss_cold: phase margin 54.9 deg is under 55 deg
                                           extraction allowances: tt: phase margin 28.5 deg at pre_layout=0 is under 50 deg; tt: small step 16.1% is over 12.5%; ss_cold: phase margin 21.4 deg at pre_layout=0 is under 50 deg; and 11 more
    75nA_in0.1               18.99   3160  tt         170  61.1 40.2  38.6  2.4   296.7 62.6    838 37.6 -127.1 -155.5     66.6 11.5  13758.4   13.0   108.3  13.61
                                           ss_cold    139  63.4 47.5  36.4  3.6   397.2 59.4   1072 31.4 -132.3 -165.0     94.9 12.1  13024.9   15.2   106.9  13.11
                                           ss_hot     208  59.8 36.1  39.8  1.9   237.2 62.9    654 36.2 -127.5 -156.5     49.2 10.8  12862.0   12.5   105.5  13.50
                                           ff_hot     196  59.4 34.8  40.2  1.8   241.2 64.2    694 40.8 -124.5 -150.9     51.8 11.1  13931.6   12.2   107.0  13.81
                                           ff_cold    128  63.3 47.3  36.6  3.6   425.3 60.7   1213 35.6 -129.3 -159.9    105.3 12.4  13887.2   14.4   108.4  13.77
                                           sf_hot     204  59.7 36.0  39.8  1.8   232.0 64.0    662 40.2 -124.9 -151.4     49.7 11.1  13149.0   12.1   107.2  13.68
                                           fs_cold    131  63.3 47.4  36.6  3.8   432.7 59.5   1188 31.5 -132.1 -165.4    103.1 12.1  13676.3   15.0   107.7  13.56
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 19.07 to 230.7 kHz, 18.99 to 232.0 kHz, 19 to 231.3 kHz
                                           gate area 4957 um2, drawn area 30798 um2, 1475 transistor instances; load lower pair 616 um2 a device, threshold sigma 0.27 mV
                                           tail 1 x 1 um in a stack of 1, -2.0% off twice the side's current by its drawn IC; the input lower device carries 70.7 to 90.5 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: tt: phase margin 37.6 deg at pre_layout=0 is under 50 deg; tt: small step 13.0% is over 12.5%; ss_cold: phase margin 31.4 deg at pre_layout=0 is under 50 deg; and 8 more
    100nA_in0.05             33.00   5500  tt         127  57.5 29.1  42.3  2.8   276.2 52.8    685 23.2 -143.1 -181.0     76.7 13.5  11476.2   20.7   108.7  13.69
                                           ss_cold    107  58.4 32.8  41.4  3.6   323.9 51.4    785 21.4 -145.1 -183.6     93.4 13.9  10409.6   22.4   107.4  13.16
                                           ss_hot     151  57.0 27.0  42.8  2.4   236.6 51.4    559 19.8 -146.5 -186.2     61.7 12.9  10776.8   22.1   105.4  13.60
                                           ff_hot     144  56.5 25.6  43.2  2.2   237.3 53.8    595 24.6 -141.6 -178.8     63.9 13.2  11830.2   19.8   107.2  13.91
                                           ff_cold    100  58.2 32.2  41.7  3.5   339.6 53.6    877 26.6 -140.4 -176.2    101.2 14.2  11270.7   20.1   109.0  13.83
                                           sf_hot     149  56.9 26.8  42.8  2.2   231.5 53.3    573 23.5 -142.6 -180.3     62.1 13.2  11054.2   19.9   107.5  13.78
                                           fs_cold    102  58.3 32.4  41.6  3.7   346.1 52.0    856 22.6 -144.0 -182.3     99.7 13.9  11056.3   22.0   108.3  13.62
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 25.43 to 289.9 kHz, 31.82 to 238.8 kHz, 32.92 to 232.2 kHz
                                           gate area 7902 um2, drawn area 47389 um2, 2119 transistor instances; load lower pair 824 um2 a device, threshold sigma 0.23 mV
                                           tail 1 x 2 um in a stack of 1, +24.9% off twice the side's current by its drawn IC; the input lower device carries 106.6 to 125.2 nA over the corners
                                           check-design gates: tt: phase margin 52.8 deg is under 55 deg; ss_cold: phase margin 51.4 deg is under 55 deg; ss_hot: phase margin 51.4 deg is under 55 deg; and 4 more
                                           extraction allowances: tt: phase margin 23.2 deg at pre_layout=0 is under 50 deg; tt: small step 20.7% is over 12.5%; ss_cold: phase margin 21.4 deg at pre_layout=0 is under 50 deg; and 11 more
    100nA_in0.1              32.07   5340  tt         140  62.3 43.4  37.5  2.8   275.5 56.5    693 30.6 -135.8 -167.4     76.8 13.6  14353.0   16.6   108.3  13.69
                                           ss_cold    120  63.3 47.2  36.6  3.5   318.7 55.4    785 29.4 -137.0 -168.6     93.5 14.1  12923.0   17.9   107.0  13.16
                                           ss_hot     166  61.6 41.2  38.2  2.4   237.1 55.3    569 27.0 -138.9 -172.4     61.8 12.9  13896.6   17.5   105.8  13.60
                                           ff_hot     157  61.0 39.4  38.8  2.2   238.3 57.3    605 31.4 -134.8 -166.2     64.0 13.2  14843.3   16.0   107.1  13.91
                                           ff_cold    113  63.0 46.4  36.9  3.5   334.9 57.3    876 34.3 -133.1 -162.4    101.4 14.4  13693.7   16.2   108.5  13.82
                                           sf_hot     163  61.5 40.9  38.2  2.2   231.9 56.9    582 30.6 -135.5 -167.1     62.3 13.2  14153.4   16.1   107.4  13.77
                                           fs_cold    114  63.1 46.7  36.8  3.7   341.5 55.9    857 30.3 -136.3 -167.9     99.8 14.0  13503.7   17.3   107.8  13.62
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: 25.43 to 283.3 kHz, 31.09 to 237.9 kHz, 32.04 to 231.9 kHz
                                           gate area 6966 um2, drawn area 42633 um2, 1917 transistor instances; load lower pair 824 um2 a device, threshold sigma 0.23 mV
                                           tail 1 x 2 um in a stack of 1, +24.9% off twice the side's current by its drawn IC; the input lower device carries 105.8 to 124.6 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: tt: phase margin 30.6 deg at pre_layout=0 is under 50 deg; tt: small step 16.6% is over 12.5%; ss_cold: phase margin 29.4 deg at pre_layout=0 is under 50 deg; and 11 more
    100nA_in0.1_follower9uA   32.07   5340  tt         140  62.3 43.4  37.5  2.8   275.5 57.1    698 31.6 -134.7 -165.8     76.8 13.6  14353.0   16.2   108.3  14.70
                                           ss_cold    120  63.3 47.2  36.6  3.5   318.8 55.9    790 30.4 -136.1 -167.2     93.5 14.1  12923.0   17.4   107.0  14.15
                                           ss_hot     166  61.6 41.2  38.2  2.4   237.1 55.9    573 28.0 -137.9 -170.9     61.8 12.9  13896.6   17.0   105.8  14.60
                                           ff_hot     157  61.0 39.4  38.8  2.2   238.3 57.9    610 32.5 -133.7 -164.6     64.0 13.2  14843.3   15.6   107.1  14.92
                                           ff_cold    113  63.0 46.4  36.9  3.5   334.9 57.8    883 35.5 -132.1 -160.8    101.4 14.4  13693.7   15.9   108.5  14.85
                                           sf_hot     163  61.5 40.9  38.2  2.2   231.9 57.5    586 31.7 -134.4 -165.6     62.3 13.2  14153.4   15.7   107.4  14.78
                                           fs_cold    114  63.1 46.7  36.8  3.7   341.5 56.4    864 31.4 -135.2 -166.3     99.8 14.0  13503.7   16.9   107.8  14.63
                                           driver rounds at the 3 corners of the lowest UGB, ratio to lowest UGB: none, the ratio of its base point
                                           gate area 6982 um2, drawn area 42837 um2, 1947 transistor instances; load lower pair 824 um2 a device, threshold sigma 0.23 mV
                                           tail 1 x 2 um in a stack of 1, +24.9% off twice the side's current by its drawn IC; the input lower device carries 105.8 to 124.6 nA over the corners
                                           check-design gates: all pass
                                           extraction allowances: tt: phase margin 31.6 deg at pre_layout=0 is under 50 deg; tt: small step 16.2% is over 12.5%; ss_cold: phase margin 30.4 deg at pre_layout=0 is under 50 deg; and 11 more
    follower point: 100nA_in0.1, the quietest point that keeps every gate, since no point keeps every extraction allowance, with the follower at 9 uA, where the worst supply current was 13.91 uA
    pick: none; no point can keep every gate of check-design (UGB 225 kHz) and every extraction allowance, meet 200 nV/rtHz and keep 60 degrees at every corner. The lowest worst-corner noise is 151 nV/rtHz (100nA_in0.05, 51.4 degrees), and the highest worst-corner margin 62.9 degrees (55nA_in0.1, 230 nV/rtHz)

No point of the round keeps every gate of check-design and both extraction allowances, so the round has no pick, and the design of this report stays. The lowest worst-corner noise is 151 nV/rtHz (100nA_in0.05), which misses the 55 degree gate of check-design at every corner (51.4 to 53.8 degrees). Of the points that keep every gate, 100nA_in0.1 has the lowest noise, 113 to 166 nV/rtHz, which meets the row at every corner, with a schematic margin of 55.3 to 57.3 degrees, short of the 60 degrees of the pick. The findings of the round:

- No point keeps 50 degrees at pre_layout=0. The margin there is 19.8 to 48.1 degrees, with 40.5 degrees at the worst corner of 55nA_in0.1 as the best, and it falls with the current. At pre_layout=0 the UGB lies 2.4 to 2.9 times over the schematic's, where the extraction of 370d3d7 measured 1.56 to 1.65 times at 25 nA, so the allowance bounds the extracted margin from below by a wide step at these currents. The small-step allowance (12.5%) is missed as well by every point, by 55nA_in0.1 least (11.5% to 12.6%, over at ss_cold and ff_cold).
- The noise follows the current that MN1 carries at ss_hot, the worst corner: 213 and 230 nV/rtHz at 59 nA, 192 and 208 at 71 nA, and 151 and 166 at 119 to 120 nA, for IC 0.05 and 0.1. The row (200 nV/rtHz at every corner) holds at 71 nA with IC 0.05 and at 119 nA with IC 0.1.
- IC 0.05 lowers the worst-corner noise by 7% to 9% against IC 0.1, because the larger input devices carry less flicker noise (19% to 33% of the pair's share against 31% to 48%), and costs 3.6 to 4.5 degrees of margin, 7 to 10 degrees at pre_layout=0 and 2.5 to 4.5 points of small step at the worst corner. At 75 and 100 nA it takes the margin under the 55 degree gate (54.9 degrees at ss_cold at 75 nA).
- The pair gives 55% to 64% of the noise power and the load 36% to 45%, and the load's flicker part stays at 1.5% to 3.8%.
- The mirror pole lies at 49 to 105 kHz and its pole-zero pair lags by 10.8 to 14.4 degrees at the UGB, which sits at 3.3 to 4.8 times the pole. The pair does not move with the current at a fixed load IC and length, as the review found (DR-33).
- The driver's upper device grows with the current from 2660 um (266 fingers of 10 um) at 55 nA to 5500 um at 100 nA. The points hold 1246 to 2119 transistor instances against 1233 in the design of this report, 3856 to 7902 um2 of gate area, and the layout generator places them in 25981 to 47389 um2, against 17388 um2 today (section 7) and the 20000 um2 of the area row.
- Raising the follower from 8 to 9 uA on 100nA_in0.1 takes the worst supply current from 13.91 to 14.92 uA and adds 0.5 to 0.6 degrees of margin and 1.0 to 1.2 degrees at pre_layout=0, with the same noise.
- Gain stays at 104.4 to 109.2 dB and A1 at 64.5 to 68.4 dB at every point.

6. Loop bench and composites on the schematic
=============================================

The loop, ac, op and smallstep benches ran on the schematic at the seven corners in ``paperpad check-design --kit sg13g2`` at commit 36df7fc. The table gives their figures with the n2 pole over the UGB and the 10 mV step's overshoot and settling to 1%, which gate nothing there. At commit 80de34e the small step moved to ``paperpad check-step --kit sg13g2``, which printed the same figures on the same netlist.

=======  =======  ======  =======  ======  =======  =======  =========
Corner   UGB kHz  PM deg  Gain dB  IDD uA  p2/UGB   Step %   Settle us
=======  =======  ======  =======  ======  =======  =======  =========
tt       273.5    69.3    107.9    13.50   2.97     9.9      5.0
ss_cold  321.1    68.1    106.7    12.99   2.79     10.4     4.1
ss_hot   238.2    69.5    104.9    13.41   2.49     9.6      5.9
ff_hot   234.9    70.2    106.5    13.71   3.07     9.7      5.9
ff_cold  327.6    68.7    108.4    13.64   3.53     10.4     4.0
sf_hot   231.0    69.9    106.8    13.58   2.92     9.6      6.0
fs_cold  337.2    68.4    107.6    13.43   3.08     10.4     3.9
=======  =======  ======  =======  ======  =======  =======  =========

check-design gates the schematic UGB on SG13G2 at 225 kHz, the row's 100 kHz over the 0.45 ratio of extracted to schematic UGB that the thin-oxide first cut measured (section 2.4 of the plan). The lowest UGB is 231.0 kHz at sf_hot, 2.7% over the gate. On this layout the extracted UGB lies at 1.56 to 1.65 times the schematic's (sections 5.1 and 8), 375.8 kHz at least, 3.8 times the row. The margin is 68.1 to 70.2 degrees against the study's 59.2 to 62.2 degrees at 25 nA, where the input composite was three times wider and VCM 20 mV lower.

The same run compares the VDS of each composite's lower device at VCM, from the operating point of the op bench, with UT ln(1 + ratio) at the ratio of the ICs of the design file, and fails under half of it. The lower devices sit in triode by design, so the saturation margins of section 4 do not see them. The table gives the VDS over UT ln(1 + ratio) in mV. MN3, MP3 read within 0.2 mV of MN1, MP1.

=======  ======  =====  =========  =========  =========  =========  =========  =========  =========
Lower    Upper   Ratio  tt         ss_cold    ss_hot     ff_hot     ff_cold    sf_hot     fs_cold
=======  ======  =====  =========  =========  =========  =========  =========  =========  =========
MN1      MN2     10     53.1/62.0  41.0/48.2  63.4/74.0  63.2/74.0  41.3/48.2  63.4/74.0  41.3/48.2
MP1      MP2     5      49.2/46.3  39.1/36.0  57.2/55.3  58.0/55.3  40.0/36.0  57.8/55.3  39.3/36.0
MP7      MP8     6.75   68.8/53.0  57.0/41.1  72.7/63.2  78.5/63.2  64.4/41.1  77.0/63.2  59.8/41.1
=======  ======  =====  =========  =========  =========  =========  =========  =========  =========

The input composite keeps 0.85 to 0.86 of UT ln(11), the load 1.03 to 1.11 of UT ln(6), and the driver, whose lower device runs at IC 0.15 in moderate inversion, 1.15 to 1.57 of UT ln(7.75), where the weak-inversion formula reads low. Every composite keeps 0.85 of its design VDS or more, against the gate's half. ``test_composite_vds_of_the_design_against_an_operating_point`` holds MN1's VDS at tt to UT ln(1 + ratio) of the ICs drawn within 20%.

7. Layout and couplings
=======================

The layout is drawn by ``paperpad layout --kit sg13g2`` from the netlist, with the placement and router shared with SKY130 and the kit's nmosHV, pmosHV, nmos and pmos PCells. Each group sits in its own tap ring, and each thick-oxide group under one ThickGateOx marker that stops 0.27 um (TGO.b) inside its ring. ``paperpad layout --kit sg13g2`` at commit 36df7fc draws it 51.25 um by 339.28 um (17388 um2), and the area stretch row of ``signoff run`` at the same commit reads 17388.1 um2 against 20000 um2.

Two rules of paperpad/layout/sg13g2.py set the routing. The pairs of nets in APART get no neighbouring tracks, buses or trunks: n1 with n2, n1 and n2 with inp, inn, ibias and out, and out with ibias and the mirror gate nets d1 and nb (plan, section 7). A device whose gate and drain form such a pair takes its drain on the bus away from its gate bar. The nets in QUIET, the inner nodes xa, xb, ya and yb of the input and load composites, lie beside no gate bar, which outranks the pairs. So MN1 and MN3 face the tail with their bars, and MN4 faces n1 with its bar, not xb (section 5.1). ``test_sg13g2_nets_kept_apart_are_never_on_neighbouring_tracks`` checks the router's tracks for every pair and the buses of MN2, MN3, MN4, MP8 and MP10.

``paperpad couplings --kit sg13g2`` reads the extracted netlist of the last sign-off and gives the capacitance between each pair of nets, summed over its capacitors. ``test_couplings_agree_with_ngspice_on_the_same_netlist`` holds it to ngspice, which drives one net of a small case at 1 GHz and reads the current into the other, within 0.1%. The table gives the couplings of the extraction of ``signoff run signoff/opamp_sg13g2.toml`` at commit 36df7fc, read by the same command at that commit, beside those of the .ci/run at commit 29bb18b on the 8.5 nA design, read at commit 860ff4b. The extraction of commit 370d3d7 gave the same figures to the digits shown.

======  ======  ==============  ==============
From    To      36df7fc fF      29bb18b fF
======  ======  ==============  ==============
inp     n1      6.96            27.28
inp     n2      0.00            0.00
inn     n1      0.24            0.28
inn     n2      0.00            0.00
out     ibias   15.75           15.67
out     nb      0.12            0.11
out     d1      0.00            0.00
======  ======  ==============  ==============

No track of one net runs beside a track of the other in any pair. The largest couplings left join the two nets of a device: MN4 has its gate on inp and its drain on n1, and MP10 its gate on ibias and its drain on out.

8. Sign-off
===========

``signoff run signoff/opamp_sg13g2.toml`` at commit 36df7fc ended SIGNOFF OPEN, with every binding row and the small-step row met at the seven corners on the extracted netlist, the noise stretch row missed, and one sizing fault not caught (section 9). DRC (the kit's KLayout deck) and LVS (Magic and netgen, with sg13_hv_nmos and sg13_hv_pmos) passed, and both layout faults were caught. The table gives the figures on the extracted netlist at each corner from that run, the stretch rows with the binding ones. The run of commit 12dbd40 on the same netlist and layout gave the same figures.

=======  =======  =======  ======  ======  ========  =======  =======  =======
Corner   Gain dB  UGB kHz  PM deg  IDD uA  vn 1 kHz  CMRR dB  PSRR dB  Step %
                                           nV/rtHz
=======  =======  =======  ======  ======  ========  =======  =======  =======
tt       107.95   439.64   59.82   13.50   303       118.7    82.5     14.1
ss_cold  106.72   500.02   58.78   12.99   258       105.2    83.8     15.5
ss_hot   104.92   375.77   58.59   13.41   359       84.8     78.7     15.9
ff_hot   106.52   388.32   60.74   13.71   342       99.8     81.2     12.9
ff_cold  108.36   534.49   60.92   13.64   244       117.1    84.2     12.4
sf_hot   106.76   376.74   60.27   13.58   354       101.2    81.0     13.2
fs_cold  107.65   532.61   59.40   13.43   247       127.4    84.4     14.8
=======  =======  =======  ======  ======  ========  =======  =======  =======

The step is the project's own row overshoot_small: a 10 mV step up and down in unity feedback with the 5 pF load may overshoot by 18% at most, read from the level before the step against the nominal 10 mV, on the worse edge (benches/smallstep.sp). The falling edge is the worse at every corner, and each step settles to 1% in 3.3 to 4.9 us. A two-pole loop of 58.6 to 60.9 degrees overshoots by 8.0% to 10.0%, and the schematic's step reads 9.6% to 10.4% (section 6), so the extraction still adds a few percent that the loop bench does not see. The noise stretch row misses 200 nV/rtHz at every corner and stands in signoff/pending. CMRR keeps 14.8 dB over its 70 dB stretch row and PSRR 18.7 dB over its 60 dB one, both at ss_hot.

Over 40 fixed-seed mismatch samples at tt the offset was -5.21 mV to 4.51 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 4.44 mV (sample 8).

Every bench starts its operating point from the nodesets of benches/kit_sg13g2.sp, which ``paperpad size`` writes from the schematic at ss_cold, and the configuration sets reltol to 1e-4 (README, section 2). The noopiter option, which an earlier design needed at ss_cold, is no longer set.

8.1 Common-centroid layout
--------------------------

Since commit 0fe86f6 the input pair, the composite load and the stage-2 driver are drawn as common-centroid groups with a dummy at each row end (Op-amp layout, section 2), and the layout is 51.52 um by 384.46 um (19807 um2, against 17388 um2 at commit 950fde6). ``signoff run signoff/opamp_sg13g2.toml`` in the .ci/run at commit 0fe86f6 ended SIGNOFF OPEN on the listed sg13g2_mn2_load_min_width (section 9). DRC, LVS, the sg13g2_ring_gap fault and the other faults passed, and every row of the specification held at the seven corners on the extracted netlist but the noise stretch row. The table gives its figures.

=======  =======  =======  ======  ======  ========  =======  =======  =======
Corner   Gain dB  UGB kHz  PM deg  IDD uA  vn 1 kHz  CMRR dB  PSRR dB  Step %
                                           nV/rtHz
=======  =======  =======  ======  ======  ========  =======  =======  =======
tt       107.95   435.59   59.38   13.50   303       118.6    83.0     12.86
ss_cold  106.72   496.71   58.60   12.99   258       105.2    84.2     14.26
ss_hot   104.91   372.80   58.12   13.41   359       84.8     79.0     14.62
ff_hot   106.51   384.18   60.19   13.71   342       99.8     81.6     11.67
ff_cold  108.36   529.28   60.67   13.64   244       117.0    84.7     11.48
sf_hot   106.76   373.26   59.67   13.58   354       101.2    81.5     12.22
fs_cold  107.65   528.12   59.27   13.43   247       126.9    84.9     13.41
=======  =======  =======  ======  ======  ========  =======  =======  =======

Against the layout of commit 36df7fc (the table of section 8) the phase margin fell by 0.1 to 0.6 degrees and the UGB by about 1%, and the small step fell by 0.9 to 1.4 points at each corner. The couplings of inp to n1 (10.09 fF) and of out to ibias (12.98 fF) are in the layout report (Op-amp layout, section 4). Over 40 fixed-seed mismatch samples at tt the offset was -4.09 mV to 4.47 mV at the mean minus and plus 3 sigma, and the largest magnitude was 2.55 mV (sample 26). Over 300 samples on the same layout it was -4.27 to 4.69 mV, and 4.14 mV at most (SG13G2 op-amp, crossings).

9. Sizing faults
================

Each sizing fault ran through ``signoff run signoff/opamp_sg13g2.toml`` on the extracted netlist at commit 36df7fc. The patches pick the devices by role, so on this form mn2_weak_inversion cuts the NMOS input pair's upper devices MN2 and MN4, and mn2_load_min_width the PMOS load's MP2 and MP4, each to one finger of 0.3 um. The mn2_weak_inversion patch cuts the drawing in the sizing and leaves the design file's ratio of 10; until commit 36df7fc it set the ratio to 0.11 in the design file, and the netlist it drew was the same. The table gives the range over the corners of the figure that the fault must fail.

========================  ==============================  ==========================  ======
Fault                     Cut                             Figure                      Caught
========================  ==============================  ==========================  ======
none                      the design                      gain 104.9 to 108.4
mn2_weak_inversion        MN2, MN4 to one 0.3 um finger   gain 78.3 to 83.1           yes
mn2_weak_inversion_gate   the same, make check-design     MN1 VDS 2.1 to 3.2 mV       yes
mn2_load_min_width        MP2, MP4 to one 0.3 um finger   gain 100.6 to 103.9         no
tail_mirror_doubled       MP6 at half its fingers         IDD 24.7 to 26.3            yes
========================  ==============================  ==========================  ======

Gains are in dB and supply currents in uA. The cut of the input composite takes its ratio drawn from 10 to about 0.1 and the gain under 80 dB at two corners, 78.3 dB at ss_cold, so sign-off catches it, where the 8.5 nA design held 82.1 to 86.3 dB. The entry mn2_weak_inversion_gate plants the same patch and runs ``make check-design KITS=sg13g2``, which must print the composite check's message for the input composite. MN1 and MN3 keep 2.1 to 3.2 mV against half of UT ln(11), 24.1 to 37.0 mV, at every corner, so the message is printed 14 times and the entry is caught. The same run also fails on the window at five corners (the tail MN5 leaves saturation at VCM at ss_cold), on A1 at 38.7 to 42.5 dB at every corner, on the UGB gate at the three hot corners (190.2 to 195.0 kHz) and on MN2 and MN4 running at IC 1.03 to 1.24 against 0.01 asked, so the design gate would stop this cut without the composite check; the entry shows that the composite check names it as well. Since commit 37c879d check-design stops after the op bench where the regions or composites already fail, so the run of the entry now prints the region and composite failures and says that the sweeps and the other benches were not run. The cut of the load composite leaves 100.6 to 103.9 dB, which cannot fail the row, so it stands in signoff/pending as a listed miss with these figures. The design is not made weaker to catch it.

10. Step bench
==============

The step bench has no row, so sign-off does not run it, and it runs for this report outside CI with ``signoff sim signoff/opamp_sg13g2.toml step`` on the extraction of ``signoff run signoff/opamp_sg13g2.toml --only drc,lvs,pex,spec`` at commit 354f9d0, the common-centroid layout of section 8.1. A first run steps the input from VCM - 50 mV to VCM + 50 mV at 1 us and back at 21 us in unity feedback with the 5 pF load, and reads the slew rate between 20% and 80% of each edge, the overshoot on the worse edge and the settling to 1%. A second run ramps the supply from 0 V over 10 us with the input at VCM and reads the time from the start of the ramp until the output stays within 1% of VCM.

=======  ===========  ===========  ==========  =========  ==========
Corner   Rise V/us    Fall V/us    Overshoot   Settle us  Start-up
                                   %                      us
=======  ===========  ===========  ==========  =========  ==========
tt       0.216        0.195        17.1        4.2        39.2
ss_cold  0.213        0.195        18.7        3.6        57.0
ss_hot   0.204        0.184        18.2        5.0        36.2
ff_hot   0.203        0.187        15.6        5.0        25.7
ff_cold  0.201        0.203        16.3        3.4        42.0
sf_hot   0.202        0.184        16.3        5.0        29.5
fs_cold  0.217        0.204        17.8        3.4        48.8
=======  ===========  ===========  ==========  =========  ==========

The 100 mV step overshoots by 15.6% to 18.7%, against 26.0% to 27.9% for the 8.5 nA design (section 12.4), and by 3.6 to 4.8 points more than the 10 mV step of section 8.1 at the same corner. The edges slew at 0.18 to 0.22 V/us, and the falling edge is the slower at every corner but ff_cold. The output reaches VCM 26 to 57 us after the start of the supply ramp at every corner.

11. Open items
==============

The noise stretch row (244 to 359 nV/rtHz) is missed at every corner and stands in signoff/pending, with mn2_load_min_width of section 9. The second round of the study (section 5.2) meets the row on the schematic at about 120 nA a side with every gate of check-design held, but no point of it keeps the extraction allowances, so the design stays at 25 nA. The kit's LU.b and wide-line rules are not checked on the GDS by the project's own check. The extraction is capacitance only, and antenna rules are not run. The first round of the study (section 5) sized the first stage at the ICs of the design file, and the change of section 5.1 to IC 0.1 for the input composite's lower devices was found by probes. The second round takes that IC as an axis, at 0.05 and 0.1. The first round rounded the tail to whole units of the design's finger in the same way, and its currents were not checked against what the tail carried.

12. The 8.5 nA design
=====================

The design signed off before this one ran the first stage at 8.5 nA a side with the input and load lower devices at IC 0.03 (MN1 8 um, MN2 44 um, MP1 18 um, MP2 44 um), the tail as a stack of 15 unit fingers, MP8 at ratio 4.5 in 685 fingers of 1 um, and VCM at 0.78 V. Its figures are kept below as they were measured.

12.1 Schematic
--------------

The loop, ac and op benches ran on the schematic at the seven corners in ``paperpad check-design --kit sg13g2`` at commit aba46d2. The table gives their figures with the n2 pole over the UGB.

=======  =========  ======  =======  ======  =======
Corner   UGB kHz    PM deg  Gain dB  IDD uA  p2/UGB
=======  =========  ======  =======  ======  =======
tt       153.4      63.4    108.8    13.47   8.27
ss_cold  183.8      62.4    107.7    12.96   8.27
ss_hot   132.0      63.8    104.4    13.38   7.93
ff_hot   130.4      64.3    106.9    13.68   8.27
ff_cold  187.6      62.8    109.6    13.60   8.62
sf_hot   128.6      64.1    107.2    13.55   8.27
fs_cold  192.3      62.6    108.7    13.40   8.34
=======  =========  ======  =======  ======  =======

The UGB on the schematic is 128.6 to 192.3 kHz, over the 120 kHz of the design gate but under the 225 kHz that the plan sets for SG13G2 (section 2.4 of the plan), which assumed that extraction takes the UGB to 0.45 of the schematic's. On its layout the extracted UGB was 1.16 to 1.27 times the schematic's (section 12.2). The extracted devices carry their drawn source and drain areas where the schematic's take the model's pre-layout estimate: with every wiring capacitor taken out of the extraction of commit 0cb879f, the loop bench gave 1176 kHz at tt against 380 kHz on that schematic. That comparison was run on an edited copy of the extracted netlist by a script kept outside the repository.

check-design also ran the small step on the schematic and prints its overshoot, which gates nothing there. In ``make check-design`` of the .ci/run at commit d9022a0 the 10 mV step overshot by 12.6% (ss_hot, sf_hot) to 13.5% (ff_cold, fs_cold) and settled to 1% in 5.5 to 8.5 us.

12.2 Sign-off
-------------

``signoff run signoff/opamp_sg13g2.toml`` at commit aba46d2 ended SIGNOFF OPEN, with only the two sizing faults of section 12.3 listed. DRC (the kit's KLayout deck) and LVS (Magic and netgen, with sg13_hv_nmos and sg13_hv_pmos) passed, and both layout faults were caught. Each thick-oxide group sits under one ThickGateOx marker that stops 0.27 um (TGO.b) inside its tap ring, so the ring's taps stay thin-oxide active under the thin-oxide well rules, and the pmosHV PCell's own marker and its 0.62 um n-well enclosure (NW.c1) set the ring margin to 0.90 um. The kit's deck, which holds the TGO rules, reported no violation. The layout is 50.63 um by 282.94 um (14325 um2, under the 20000 um2 stretch row) and carries 2329 fF of extracted wiring capacitance.

The table gives the figures on the extracted netlist at each corner from that run.

=======  =======  =======  ======  ======  ========  =======  =======
Corner   Gain dB  UGB kHz  PM deg  IDD uA  vn 1 kHz  CMRR dB  PSRR dB
                                           nV/rtHz
=======  =======  =======  ======  ======  ========  =======  =======
tt       108.78   191.96   55.07   13.47   469       113.6    72.5
ss_cold  107.69   223.26   53.77   12.96   390       102.6    73.9
ss_hot   104.36   162.10   55.15   13.38   561       81.0     70.3
ff_hot   106.93   167.62   56.38   13.68   538       96.1     71.2
ff_cold  109.56   238.74   54.91   13.60   370       124.1    74.4
sf_hot   107.21   163.36   55.89   13.55   554       98.4     71.0
fs_cold  108.72   236.51   54.25   13.40   375       134.5    74.4
=======  =======  =======  ======  ======  ========  =======  =======

On the overshoot_small row, ``signoff run signoff/opamp_sg13g2.toml`` in the .ci/run at commit d9022a0 read 21.9% (tt), 23.5% (ss_cold), 21.4% (ss_hot), 20.5% (ff_hot), 22.6% (ff_cold), 20.6% (sf_hot) and 23.3% (fs_cold), with the falling edge the worse at every corner, and each step settled to 1% in 4.6 to 7.6 us. The row was missed at every corner. A two-pole loop with the 53.8 to 56.4 degrees of the table above overshoots by 12.0% to 14.4%, and the schematic's step read 12.6% to 13.5% (section 12.1), so the extraction added a path that the loop bench does not see. The extraction of that layout coupled inp to n1 by 27.3 fF, which carries the input around the first stage (design review, DR-23), because its routing did not keep the input nets off n1 and n2.

Over 40 fixed-seed mismatch samples at tt the offset was -5.53 mV to 4.69 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 3.67 mV. Every binding row was met at every corner, and the noise stretch row missed.

Two findings on the way to that layout are kept here. The first routing ran n1 beside n2 in the driver's channels. Their 119 fF of coupling, multiplied by A2, took the extracted UGB to 110 kHz at ss_hot (``signoff run`` at commit 7962e75), and the layout then kept the two apart (12 fF). The same routing ran ibias beside out (130 fF), which fed the output back into the bias line. That coupling lifted the extracted phase margin to 60 to 66 degrees (``signoff run`` at commit 4afb3f0), but the step bench rang without end after a 100 mV step at tt and ss_cold (``signoff sim signoff/opamp_sg13g2.toml step`` at the same commit). The layout then kept ibias and out apart too, and a wider MP8 (ratio 4.5, 685 um) gave the margin back from the device's own capacitance.

12.3 Sizing faults
------------------

Each sizing fault was run on the schematic at the seven corners with ``paperpad check-design --kit sg13g2 --design`` on the patched design at commit 0f65c52, and through ``signoff run`` on the extracted netlist at commit aba46d2, with the same design. The patches pick the devices by role, so on this form mn2_weak_inversion cuts the NMOS input pair's upper devices MN2 and MN4, and mn2_load_min_width the PMOS load's MP2 and MP4. The table gives the range over the corners of the figure that the fault must fail.

======================  ==============================  ====================  ====================  ======
Fault                   Cut                             Schematic             Extracted             Caught
======================  ==============================  ====================  ====================  ======
none                    the design                      gain 104.4 to 109.6   gain 104.4 to 109.6
mn2_weak_inversion      MN2, MN4 to one 0.3 um finger   gain 82.1 to 86.3     gain 82.1 to 86.3     no
mn2_load_min_width      MP2, MP4 to one 0.3 um finger   gain 100.1 to 104.5   gain 100.1 to 104.5   no
tail_mirror_doubled     MP6 at half its fingers         IDD 24.7 to 26.2      IDD 24.7 to 26.2      yes
======================  ==============================  ====================  ====================  ======

Gains are in dB and supply currents in uA. The cut of the input composite takes its ratio from 10 to about 0.1 and A1 from 65.0 to 69.4 dB down to 43.1 to 46.1 dB, but A2 of 39 to 41 dB keeps the total over 80 dB. The cut of the load composite takes 4.2 to 5.6 dB off A1. Neither fault could fail the gain row of that design, and both stood in signoff/pending as listed misses.

12.4 Step bench
---------------

On the extracted netlist of the 8.5 nA design the 100 mV steps overshoot by 26.0% to 27.9% and settle to 1% in 5.7 to 7.6 us, and the output reaches VCM 38 to 95 us after the start of the supply ramp (``signoff sim signoff/opamp_sg13g2.toml step --corner CORNER`` at commit aba46d2, and at commit 0f65c52 for fs_cold, with the same design and layout). The 10 mV step of section 12.2, which the input pair follows in its linear range, overshoots by 20.5% to 23.5% on the same extraction, so most of the 100 mV step's overshoot is there without slewing; what the slewing of the first stage on 17 nA of tail current adds on top has not been separated by a run.

13. Earlier sizings
===================

Three thin-oxide sizings came before the 8.5 nA design. They showed the limit of the thin-oxide devices on n1, not of the topology, and the earlier report's conclusion that the gain row was out of reach in this topology was wrong. Their figures below are kept as they were measured.

The SKY130 form was sized first (tests/cases/opamp_sg13g2_pmos_input.toml, ``paperpad size --kit sg13g2 --design`` at commit e9f5905). Its window held at VCM 0.40 V, but the thin-oxide NMOS load with a short upper device kept A1 at 17.7 to 30.6 dB over the seven corners. A driver of a few um2 at 1 uA in the complement form (tests/cases/opamp_sg13g2_small_driver.toml, at commit e9f5905) kept A1 at 39.7 to 49.4 dB, but the loop bench on its schematic, run by a script kept outside the repository, gave a phase margin of -60.9 to -66.4 degrees at UGBs of 1.6 to 2.2 MHz.

The first cut took a thin-oxide driver of 274 um at L 0.13 um and 4 uA, which held the phase margin at 59 to 62 degrees on the schematic and gave up gain. Its gate current loaded n1, and the thin-oxide NMOS load kept an intrinsic gain of 34 to 71. The table gives its figures on the extracted netlist from ``signoff run`` at commit e9f5905 (1005 devices, 49.36 um by 492.22 um, 3686 fF of wiring).

=======  =========  =======  ======  ======
Corner   Gain dB    UGB kHz  PM deg  IDD uA
=======  =========  =======  ======  ======
tt       66.33      162.0    54.5    14.17
ss_cold  70.38      181.4    54.7    13.46
ss_hot   67.36      138.1    55.4    14.15
ff_hot   56.68      164.1    54.4    15.34
ff_cold  62.45      203.3    53.2    14.30
sf_hot   59.83      142.5    55.2    14.54
fs_cold  73.83      199.1    53.4    13.94
=======  =========  =======  ======  ======

14. Runs of the first cut
=========================

Over 40 fixed-seed mismatch samples at tt the first cut's offset was -6.80 mV to 6.68 mV at the mean minus and plus 3 sigma. On the extraction of the design of commit 0c36140 its CMRR was 68.6 to 79.7 dB, its PSRR 55.7 to 67.5 dB and its noise 525 to 838 nV/rtHz at 1 kHz. Its sizing faults (``paperpad check-design --kit sg13g2 --design`` on the patched designs at commit 39f9f38) took the schematic gain from 53.3 to 71.7 dB down to 50.8 to 64.0 dB (mn2_weak_inversion) and moved it by 0.3 dB at most (mn2_load_min_width), and tail_mirror_doubled took the extracted supply current to 25.8 to 28.5 uA.

