==================================
SG13G2 op-amp, crossings
==================================

1. Runs
=======

The seven corners of the specification fix each process corner to one supply and one temperature. The crossings run takes the loop and ac benches on the extracted netlist to both supply extremes and both temperature extremes at every process corner, and runs the offset bench over 300 samples. The runs below were made outside CI with these commands, on the extraction of ``signoff run signoff/opamp_sg13g2.toml --only drc,lvs,pex,spec`` at commit 354f9d0, which holds the thick-oxide design at 25 nA a side in its common-centroid layout (SG13G2 op-amp, section 8.1).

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
gain      104.91 dB                     ss_hot at 1.08 V; ss_cold at 85 C          80 dB or more
ugb       372.8 kHz                     ss_hot at 1.08 V; ss_cold at 85 C          100 kHz or more
pm        58.12 deg                     ss_hot at 1.08 V; ss_cold at 85 C          50 deg or more
offset    -4.27 to 4.69 mV (3 sigma)    tt, 300 samples                            -10 to 10 mV
offset    4.14 mV (largest of 300)      tt, sample 196                             10 mV (stretch)
========  ============================  =========================================  ============

No crossing fails a row. Every worst figure falls at the slow process, the low supply and 85 C, which is the corner ss_hot itself. Over the 14 crossings of each run the gain lies at 104.91 to 108.36 dB, the UGB at 372.8 to 529.3 kHz and the margin at 58.12 to 60.67 degrees. The 300-sample offset has a sigma of 1.49 mV about a mean of 0.21 mV, and its 3-sigma spread is 5% wider than the 40-sample one of sign-off (-4.09 to 4.47 mV, SG13G2 op-amp, section 8.1), inside the 2.8 mV sigma that the plan budgets for the offset (section 2.6 of the plan).

3. Earlier design
=================

The runs of commit 0c36140 were made on the thin-oxide first cut with the same commands. Its gain failed at every crossing (53.49 dB at worst, ff_hot at 1.32 V and ff_cold at 85 C), as it did at the seven corners. Its UGB held at 138.1 kHz or more and its margin at 53.20 degrees or more, and its 300-sample offset lay at -6.92 to 6.73 mV at 3 sigma, with 7.37 mV the largest of 300.
