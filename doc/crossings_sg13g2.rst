==================================
SG13G2 op-amp, crossings
==================================

1. Runs
=======

The seven corners of the specification fix each process corner to one supply and one temperature. The crossings run takes the loop and ac benches on the extracted netlist to both supply extremes and both temperature extremes at every process corner, and runs the offset bench over 300 samples. The runs below were made on the extraction of ``signoff run signoff/opamp_sg13g2.toml`` for the design of commit 0c36140, outside CI, with these commands.

    signoff sim signoff/opamp_sg13g2.toml loop --at vdd=1.08,1.32
    signoff sim signoff/opamp_sg13g2.toml loop --at temp=-40,85
    signoff sim signoff/opamp_sg13g2.toml ac --at vdd=1.08,1.32
    signoff sim signoff/opamp_sg13g2.toml ac --at temp=-40,85
    signoff sim signoff/opamp_sg13g2.toml offset --samples 300

2. Worst figures
================

The table gives the worst figure of each row over the 14 crossings of each run, with where it fell.

========  ============================  =========================================  ============
Row       Worst figure                  Where                                      Limit
========  ============================  =========================================  ============
gain      53.49 dB                      ff_hot at 1.32 V; ff_cold at 85 C          80 dB or more
ugb       138.1 kHz                     ss_hot at 1.08 V; ss_cold at 85 C          100 kHz or more
pm        53.20 deg                     ff_cold at 1.32 V and at -40 C             50 deg or more
offset    -6.92 to 6.73 mV (3 sigma)    tt, 300 samples                            -10 to 10 mV
offset    7.37 mV (largest of 300)      tt, sample 168                             10 mV (stretch)
========  ============================  =========================================  ============

The gain row fails at every crossing, as at the seven corners, and stands in signoff/pending with its figure. The fast process at 85 C and the high supply takes it 3.2 dB under the 56.7 dB of ff_hot. The UGB and phase margin rows hold at every crossing, and the 300-sample offset spread lies within 2% of the 40-sample one of sign-off (-6.80 to 6.68 mV).
