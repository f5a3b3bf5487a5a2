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
MN8     0.15   2.00    66       1       132.0  4000    0.00714   0.00716   stage-2 driver, upper
MN9     0.50   2.00    10       1       20.0   8000    0.27      0.272     source follower
MN10    1.00   2.00    16       1       32.0   8000    0.39      0.393     follower sink
MN11    1.00   2.00    1        1       2.0    500     0.39      0.393     follower sink diode
======  =====  ======  =======  ======  =====  ======  ========  ========  ==============================

2. Departures from the plan
===========================

The lower devices of the input pair and of the load are biased near IC 0.02 rather than 0.3. At IC 0.3 the load's gate area is small, so the pole and zero of its mirror lie near the UGB, where the pair costs the most phase. With six fingers of 2 um by 16 um they lie well under the UGB, and the larger gates also lower the offset. The composite ratios are 100 for the pair and the load and 140 for the driver.

The PMOS current sources share L 0.5 um and a 1 um finger with the diode MP6, so the tail, which is a sixth of a finger's current, is a series stack of six one-finger units. The tail carries about 17 nA, 8.5 nA a side.

A many-finger instance with nf gave the SKY130 models about 10 dB more open-loop gain than the same fingers as separate instances. ``signoff sim signoff/opamp_sky130.toml ac --schematic`` at tt read 115.5 dB with the nf netlist of commit 9a36b2e and 105.9 dB with separate fingers (commit d503d01), and the extracted layout agrees with the separate form. The netlist therefore writes each finger apart, and every figure below comes from that form.

MN1 and MN7, the lower devices of the NMOS composites, sit at VDS of about 0.1 V, under the lowest swept 0.2 V, so their I0 is read at half the supply. Mirror outputs are read at their diode's VDS, so that the finger ratio sets the current ratio.

3. Common-mode window
=====================

``paperpad size`` sweeps VCM in unity feedback in 10 mV steps at every corner and keeps the widest run in which the output follows within 5 mV and every current source and upper composite device keeps its VDS above the EKV saturation voltage. The table gives the window of each corner at commit 85db665.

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

4. Loop bench on the schematic
==============================

The loop bench was run on the schematic at all seven corners before the layout was signed off, with ``signoff sim signoff/opamp_sky130.toml loop --schematic`` at commit 85db665, and the ac bench likewise at commit e9f5905, where it drives half the signal on inp and the opposite half at inn. The table gives the figures of those runs.

=======  ============  =========  =========  ==========  ===========
Corner   UGB kHz       PM deg     GM dB      Gain dB     ac UGB kHz
=======  ============  =========  =========  ==========  ===========
tt       276.3         60.0       9.3        104.9       278.4
ss_cold  324.9         52.5       7.5        104.4       327.0
ss_hot   269.3         59.2       9.4        104.0       272.5
ff_hot   245.5         62.3       10.4       103.4       248.3
ff_cold  305.0         56.5       8.1        105.5       308.7
sf_hot   255.7         60.0       9.9        104.4       258.2
fs_cold  324.9         55.3       7.6        104.7       329.6
=======  ============  =========  =========  ==========  ===========

No corner lies under 50 degrees. The UGB of the loop and ac benches agree within 2% at every corner. With the whole drive on inp, half of it was common mode and the two UGBs were up to 3.2% apart. Against the sizes of the single-point I0 (commit d503d01), the wider input pair and load lowered the phase margin by 3.2 to 4.2 degrees at every corner, to 52.5 degrees at ss_cold.

5. Sign-off
===========

``signoff run signoff/opamp_sky130.toml`` at commit 85db665 ended SIGNOFF PASS. DRC (KLayout deck and Magic), LVS (347 devices, 6 ports) and extraction passed, and both planted faults were caught (output_open by LVS, poly_spacing by DRC on poly.2). The layout is 61.82 um by 92.00 um (5687 um2), with 827 fF of extracted wiring capacitance. Lef, rebuilt and goals had nothing to judge.

The table gives every binding figure on the extracted netlist at each corner, from ``signoff sim`` of the loop, ac and op benches on that run's extraction. The gain column is unchanged by the differential drive of commit e9f5905, whose extracted ac UGB at tt is 198.9 kHz against 226.3 kHz with the drive on inp alone.

=======  =========  =======  ======  ======
Corner   Gain dB    UGB kHz  PM deg  IDD uA
=======  =========  =======  ======  ======
tt       104.91     184.1    59.4    13.37
ss_cold  104.41     209.8    54.1    12.77
ss_hot   103.98     178.1    59.2    13.32
ff_hot   103.42     167.0    61.3    13.53
ff_cold  105.49     201.9    56.7    13.42
sf_hot   104.40     171.6    59.4    13.41
fs_cold  104.65     211.4    56.4    13.27
=======  =========  =======  ======  ======

Over 40 fixed-seed mismatch samples at tt the offset was -2.91 mV to 3.82 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 2.74 mV (stretch row). The extraction lowers the UGB by about a third against the schematic, through the wiring capacitance on n1, and leaves the phase margin within 2 degrees.

6. Open items
=============

The noise, cmrr and psrr stretch rows are not measured, because their benches are not built. The extraction is capacitance only (parasitics "c"), and antenna rules are not run. Every part of the plan not built yet is a row in signoff/pending.
