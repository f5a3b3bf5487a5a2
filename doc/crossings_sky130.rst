==================================
SKY130 op-amp, crossings
==================================

1. Runs
=======

The seven corners of the specification fix each process corner to one supply and one temperature. The crossings run takes the loop and ac benches on the extracted netlist to both supply extremes and both temperature extremes at every process corner, and runs the offset bench over 300 samples. The runs below were made outside CI with these commands, on the extraction of ``signoff run signoff/opamp_sky130.toml --only drc,lvs,pex,spec`` at commit 354f9d0, which holds the common-centroid layout (SKY130 op-amp, section 5.1).

    signoff sim signoff/opamp_sky130.toml loop --at vdd=1.62,1.98
    signoff sim signoff/opamp_sky130.toml loop --at temp=-40,85
    signoff sim signoff/opamp_sky130.toml ac --at vdd=1.62,1.98
    signoff sim signoff/opamp_sky130.toml ac --at temp=-40,85
    signoff sim signoff/opamp_sky130.toml offset --samples 300

2. Worst figures
================

The table gives the worst figure of each row over the 14 crossings of each run, with where it fell.

========  ============================  =========================================  ============
Row       Worst figure                  Where                                      Limit
========  ============================  =========================================  ============
gain      103.58 dB                     ff_hot at 1.62 V and at 85 C               80 dB or more
ugb       120.36 kHz                    ff_hot at 1.62 V and at 85 C               100 kHz or more
pm        54.79 deg                     sf_hot at -40 C                            50 deg or more
offset    -3.86 to 4.27 mV (3 sigma)    tt, 300 samples                            -10 to 10 mV
offset    4.89 mV (largest of 300)      tt, sample 117                             10 mV (stretch)
========  ============================  =========================================  ============

No crossing fails a row. The worst gain and UGB fall at the fast and hot corner at the low supply, as at the seven corners. The worst margin falls at sf_hot taken to -40 C, 0.32 degrees under the 55.11 degrees of ss_cold at the seven corners. The 300-sample offset spread stays inside 10 mV and is within 0.3 mV of the 40-sample one of sign-off at each end (-4.13 to 4.30 mV, SKY130 op-amp, section 5.1).
