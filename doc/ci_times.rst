==================================
paperpad CI times
==================================

1. Steps
========

1.1 The common-centroid layout
------------------------------

The run of .ci/run on a clean clone at commit 9b93335, with an empty HOME, held to two cores by ``taskset -c 0,1`` on an 8-core machine on which no other run of the project used the remaining six cores, and timed by ``/usr/bin/time -v``, took 43 min 50 s of wall time, 4734 s of user time and 197 s of system time, and passed. .ci/host_speed.py printed a median of 0.88 s before the tests (0.76 to 1.16 s) and 1.00 s after the last step (0.82 to 1.08 s). Scaled to the 1.27 s host by the faster median, the run takes 63 min 15 s, over the 50 minutes that the budget allows and over the hour. The table gives each step, scaled by the same median.

==============================  ===========  ===========  ==========
Step                            Time         Scaled       Budget
==============================  ===========  ===========  ==========
install (virtual environment)   0 min 40 s   0 min 58 s   2 min
make test                       7 min 11 s   10 min 22 s  6 min
build views, both kits          0 min 48 s   1 min 09 s   1 min
check-rings, both kits          0 min 04 s   0 min 06 s   none set
check-design, both kits         6 min 19 s   9 min 07 s   14 min
signoff, both kits together     28 min 34 s  41 min 14 s  27 min
host speed, couplings, pending  0 min 14 s   0 min 20 s   none set
whole run                       43 min 50 s  63 min 15 s  50 min
==============================  ===========  ===========  ==========

In sign-off the SG13G2 spec check took 1269 s and its faults 444 s, and the SKY130 spec check 274 s and its faults 674 s. check-design read the same designs and netlists as at commit 79afcc5 (section 1.2), yet took 1.69 times as long, and the user time of the whole run was 1.69 times that run's, while the host's median was 0.88 s against 1.11 s before that run. So the host ran slower during this run than its median shows, and the scaled figure overstates the change. The change's own cost was measured apart: ``signoff sim signoff/opamp_sg13g2.toml BENCH --corner tt -j 1`` for the op, ac, loop, cmrr, psrr, noise and smallstep benches, on one core each for a clean clone of commit 950fde6 and for the clone of this run, both at once on an otherwise idle machine after the run, took 141.6 s and 154.1 s (8.8% more), since the dummies add 138 transistor instances to the 1233 of the SG13G2 extraction. The ring check takes 4 s, and each ring fault builds the layout of its kit and runs the check once. Added to the run of commit 79afcc5, those costs give about 50 min 30 s scaled, which is still over the 50 minutes. Sign-off and make test were over their lines before this change, and the budget stands in signoff/pending.

1.2 The first-stage study
-------------------------

The times below are those of one run of .ci/run on a clean clone at commit 79afcc5, with an empty HOME, held to two cores by ``taskset -c 0,1`` on an 8-core machine, and timed by ``/usr/bin/time -v``. No other run of the project used the remaining six cores, and every apt package was already on the machine. Both kits are built, both go through the design gate, and both sign-off runs go side by side, each with nine benches (the small step among them) and six faults, followed by ``make couplings``. The sixth fault of each kit plants the cut of the input composite's upper devices and runs ``make check-design`` for its kit, which sign-off runs twice, once on a clean copy, where it must pass, and once on the planted one.

The run took 25 min 34 s of wall time, 2800 s of user time and 95 s of system time, and passed. .ci/host_speed.py printed a median of 1.11 s before the tests (0.68 to 1.22 s over its five runs) and 0.69 s after the last step (0.68 to 0.73 s). Scaled to the 1.27 s host by the faster of the two medians, the run takes 47 min 04 s against the 50 minutes that the budget allows. The table gives each step against its budget line, scaled by the faster median.

==============================  ===========  ===========  ==========
Step                            Time         Scaled       Budget
==============================  ===========  ===========  ==========
install (virtual environment)   0 min 28 s   0 min 52 s   2 min
make test                       3 min 50 s   7 min 03 s   6 min
build views, both kits          0 min 28 s   0 min 52 s   1 min
check-design, both kits         3 min 44 s   6 min 52 s   14 min
signoff, both kits together     16 min 54 s  31 min 06 s  27 min
host speed, couplings, pending  0 min 10 s   0 min 18 s   none set
whole run                       25 min 34 s  47 min 04 s  50 min
==============================  ===========  ===========  ==========

``make test`` is over its line by 1 min 03 s scaled, with 448 tests on two workers, and sign-off by 4 min 06 s. In sign-off the SG13G2 spec check took 732 s and its faults 281 s, and the SKY130 spec check 139 s and its faults 491 s. The designs, benches and sign-off configurations are those of commit 9ecf5e1, whose run is given below, so sign-off read the same inputs, and the difference lies in the host, which ran at 1.11 s at the start of this run against 0.69 s at its end.

The run before it, at commit 9ecf5e1, took 25 min 01 s of wall time, 2700 s of user time and 92 s of system time with medians of 1.42 s before and 0.78 s after, 40 min 44 s scaled by the faster: 0 min 38 s to install, 4 min 24 s of tests (420 tests), 0 min 32 s of views, 3 min 28 s of the design gate and 15 min 46 s of sign-off, in which the SG13G2 spec check took 672 s and its faults 272 s, and the SKY130 spec check 120 s and its faults 392 s, of which the design-gate fault took the most: its clean run of check-design is the whole gate, and the planted run stops after the op bench.

Three earlier runs of the change of 9ecf5e1, each the same two-core run on a clean clone with an empty HOME, show where the design-gate faults first took the run past its budget. Each passed.

- At commit 0175bfa, with the gate faults added and check-design whole on both copies, the run took 32 min 45 s (3695 s of user time) at medians of 0.65 s before and after, 63 min 59 s scaled: 4 min 02 s of tests, 5 min 19 s of the design gate and 22 min 28 s of sign-off, in which the SKY130 faults took 706 s, the SG13G2 spec check 812 s and its faults 534 s.
- At commit 37c879d, where check-design stops after the op bench once that already fails, the run took 29 min 45 s (3310 s of user time) at medians of 1.44 s before and 0.65 s after, 58 min 06 s scaled by the faster: 4 min 00 s of tests, 6 min 18 s of the design gate and 18 min 08 s of sign-off.
- At commit 80de34e, with the small step moved from check-design to ``make check-step`` and run by CI as a step of its own, the run took 30 min 35 s (3332 s of user time) at medians of 0.71 s before and after, 54 min 42 s scaled: 3 min 58 s of tests, 3 min 39 s of the design gate, 3 min 01 s of the small step and 18 min 48 s of sign-off. On SG13G2 the small step of the schematic took 274 s of CPU and the rest of the gate 240 s, in ``paperpad check-step`` and ``paperpad check-design`` on all eight cores at that commit. CI then left the small step out (commit 9ecf5e1), because the overshoot_small row of sign-off judges it on the extracted netlist at every corner.

2. Earlier runs
===============

At commit 87cc465, before the design-gate faults, the same two-core run took 20 min 13 s of wall time, 2189 s of user time and 68 s of system time, and passed, with medians of 0.66 s before the tests and 0.76 s after the last step, 38 min 53 s scaled by the faster median: 0 min 25 s to install, 3 min 58 s of tests, 0 min 26 s of views, 5 min 48 s of the design gate, 9 min 26 s of sign-off and 0 min 10 s for the rest. In its sign-off the SG13G2 spec check took 417 s and its faults 148 s, and the SKY130 spec check 116 s and its faults 73 s. Two runs before it, at commit 543e533, with the nodesets taken at tt and check-design's runs in four pools, took 30 min 49 s (3248 s of user time) with medians of 0.74 s and 0.82 s: 4 min 15 s of tests, 11 min 10 s of the design gate and 14 min 14 s of sign-off, in which the SG13G2 spec check took 542 s. At commit b17222d, with one pool in check-design, it took 26 min 57 s (2914 s of user time) with medians of 0.78 s and 0.64 s: 4 min 01 s of tests, 7 min 08 s of the design gate and 14 min 44 s of sign-off, in which the SG13G2 spec check took 583 s. Scaled by the faster median, that run came to 53 min 28 s. Both ran while other runs of the project used four of the remaining cores during their sign-off, and both passed.

At commit 67a035d, with the SG13G2 design at 25 nA a side and 1233 transistor instances, the same two-core run took 33 min 31 s: 0 min 24 s to install, 5 min 06 s of tests, 0 min 06 s of views, 13 min 33 s of the design gate and 14 min 21 s of sign-off. Its SG13G2 spec check took 680 s, against 175 s for SKY130. The host's speed was not measured then. On a slower host the run of 2b012af took 66 min 18 s on two cores: 9 min 35 s of tests, 25 min 01 s of the design gate and 30 min 42 s of sign-off.

At commit d9022a0, with the 8.5 nA SG13G2 design and the small step, the same two-core run took 34 min 50 s while two ``paperpad study`` runs used the other six cores: 0 min 22 s to install, 5 min 44 s of tests, 0 min 12 s of views, 13 min 13 s of the design gate and 15 min 19 s of sign-off. The small step added 65 s to the SG13G2 spec check (721 s against 656 s at e407d5d) and 26 s to SKY130's (172 s against 146 s), and 2 min 37 s to the design gate.

At commit e407d5d, before the small step, the same two-core run took 30 min 32 s: 0 min 23 s to install, 5 min 08 s of tests, 0 min 07 s of views, 10 min 36 s of the design gate and 14 min 18 s of sign-off. The SG13G2 spec check took 656 s of that sign-off step, against 146 s for SKY130, because the thick-oxide netlist has 1296 transistor instances, 869 of them in the stage-2 driver. At commit 0c36140, with the thin-oxide SG13G2 first cut, the same two-core run took 20 min 10 s: 0 min 25 s to install, 2 min 33 s of tests, 0 min 07 s of views, 7 min 27 s of the design gate and 9 min 38 s of sign-off. At commit e9f5905, before the design gate and the sizing faults, the same two-core run took 13 min 36 s: 0 min 26 s to install, 2 min 46 s of tests, 4 min 37 s of views and 5 min 47 s of sign-off. At commit 547cb27, with the SKY130 configuration alone, it took 6 min 33 s.

3. KLayout runs at once
=======================

The kit's PCell library writes some of its modules to files of fixed names in the temporary folder while it loads, so KLayout runs that share /tmp can lose the library (DR-24). ``make layout-race`` starts eight ``paperpad layout --kit sg13g2`` runs at once, each in its own build folder, three rounds in a row, and counts the runs that ended without error and the device libraries written. At commit 8011a7f it was run three times on a clean clone on an 8-core machine while a .ci/run of the same commit ran beside it, and each of the three wrote 24 device libraries of 24. The .ci/run beside them passed with an empty HOME in 13 min 25 s on all eight cores, and the build log of every fault shows the size and layout steps of its own kit only.

4. Window sweeps
================

Each corner's common-mode window is swept up and down from VCM and stops one 10 mV step past the first point where a margin fails. The sweeps run outside ngspice's hsa mode, and on SKY130 the two points either side of each edge are run again in hsa mode. Before this change one sweep ran from the supply down to 0 V, in hsa mode on SKY130. Every edge of both kits at the seven corners is where it was. The times below run from the writing of each corner's deck to the writing of its log, in the run folders of ``paperpad check-design --kit KIT``. Those of commit 2b012af come from a run held to two cores by ``taskset -c 4,5`` while other runs of the project used four of the other cores, and those of commit 87cc465 from the design gate of the two-core .ci/run of section 2.

The first table gives SKY130, whose window runs from 0.10 to 0.15 V up to 0.52 to 0.93 V.

=========  ============  ============  =============
Corner     2b012af (s)   87cc465 (s)   hsa edges (s)
=========  ============  ============  =============
tt         108.4         8.0           5.5
ss_cold    65.9          9.1           5.5
ss_hot     65.9          7.3           5.3
ff_hot     63.0          8.2           4.5
ff_cold    56.1          7.9           5.7
sf_hot     58.1          7.6           6.0
fs_cold    47.0          7.7           4.8
all        464.5         55.7          37.4
=========  ============  ============  =============

The second table gives SG13G2, whose window runs from 0.57 to 0.74 V up to 0.94 to 1.23 V.

=========  ============  ============
Corner     2b012af (s)   87cc465 (s)
=========  ============  ============
tt         10.1          8.1
ss_cold    182.8         15.8
ss_hot     16.3          14.0
ff_hot     13.7          6.8
ff_cold    57.1          7.8
sf_hot     18.9          6.4
fs_cold    18.5          6.7
all        317.3         65.6
=========  ============  ============

With a sweep from VCM the first point of each side is an operating point from the nodesets of section 5. With the nodesets taken at tt (commit b17222d) those two operating points went through gmin stepping at ss_cold and fs_cold on SG13G2, and the sweeps there took 37.9 s and 32.7 s.

5. Nodesets
===========

``paperpad size`` runs the schematic at ss_cold and writes the voltage of every named net (out, ibias, n1, n2, d1, z, xa, xb, ya, yb, nb, tail) into the kit's bench parameters as a nodeset, and every bench of check-design and sign-off starts its operating point there. The nets are taken at ss_cold, because from there Newton reached the operating point at all seven corners of both extracted cells, while from the nets at tt it fell back to gmin stepping at ss_cold and fs_cold on SG13G2 and at ss_cold, ff_cold and fs_cold on SKY130. In the logs of the sign-off benches of the .ci/run at 543e533, which took the nodesets at tt, all 11 operating points at each of those corners went through gmin stepping, and in those of 87cc465 none did at any corner. From a nodeset Newton stops within reltol of the true point. At the default reltol of 1e-3, in a trial run of check-design during this change that no commit records, the SG13G2 schematic started the small step at ss_hot and ff_hot with d1 off its true point, and the step read the drift before its first edge as an edge that did not settle. Both sign-off configurations therefore set reltol to 1e-4, and the SG13G2 one drops noopiter, which goes straight to gmin stepping and ignores a nodeset.

The table gives the worst figure of each row over the seven corners, as ``signoff run`` printed it for commit 2b012af (noopiter on SG13G2, no nodeset, the default reltol) and for commit 87cc465 (the .ci/run of section 2).

======================  ===========  ===========  ===========  ===========
Row                     SKY130       SKY130       SG13G2       SG13G2
                        2b012af      87cc465      2b012af      87cc465
======================  ===========  ===========  ===========  ===========
gain (dB)               103.6        103.61       104.92       104.92
ugb (kHz)               133.63       133.63       375.76       375.77
pm (deg)                57.43        57.431       58.593       58.592
idd (uA)                13.528       13.528       13.712       13.712
offset, 3 sigma (mV)    3.98         3.9801       -5.2094      -5.2095
offset_worst (mV)       2.7256       2.7258       4.4439       4.4437
noise (nV/rtHz)         694.35       694.33       358.98       358.99
cmrr (dB)               102.4        102.38       84.81        84.811
psrr (dB)               94.75        94.75        78.693       78.695
overshoot_small (%)     15.283       15.34        15.901       15.904
======================  ===========  ===========  ===========  ===========

The spec check of SG13G2 took 417 s on two cores at 87cc465, against 680 s at 67a035d (section 2), and that of SKY130 116 s against 175 s.

``test_operating_point_with_and_without_the_nodesets`` runs the op bench with the offset and every named net printed, with and without the nodesets, at every corner of both kits on the schematic, and CI runs it. ``make test-slow`` runs ``test_every_bench_figure_with_and_without_the_nodesets_at_every_corner``, every bench at every corner of both kits both ways, which CI leaves out for its time. Both compare each printed figure within a tolerance set by the unit in its name (tests/test_nodesets.py), not to the last printed digit, because the operating point converges to within ngspice's tolerance of the true point from either start. The common-mode gain behind cmrr_db, the open-loop 3 dB point near 2 Hz and the last crossing of the settling band move most, and their tolerances are 0.2 dB, 0.2% and 3%.

``make test-slow`` passed on both kits at commit e0019f6 in 7 min 14 s held to six cores by ``taskset -c 2-7`` (38 min of user time).

The step bench, which no row reads, starts with a power-up from a supply ramped over 10 us, and its operating point at the start of the ramp also begins from the nodesets. ``signoff sim signoff/opamp_KIT.toml step`` on the extractions of the .ci/run at 87cc465 printed startup_us at all seven corners of both kits, so the output reached VCM every time: 44 to 71 us on SKY130 and 27 to 60 us on SG13G2.
