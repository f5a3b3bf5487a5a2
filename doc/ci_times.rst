==================================
paperpad CI times
==================================

1. Steps
========

The times below are those of one run of .ci/run on a clean clone at commit 67a035d, with an empty HOME, held to two cores by ``taskset -c 0,1`` on an 8-core machine. Both kits are built, both go through the design gate, and both sign-off runs go side by side, each with nine benches (the small step among them) and five faults, followed by ``make couplings``. Every apt package was already on the machine, so apt-get did not run, and no other run of the project used the remaining six cores. The table gives each step against its budget.

==============================  ===========  ==========
Step                            Time         Budget
==============================  ===========  ==========
install (virtual environment)   0 min 24 s   5 min
make test                       5 min 06 s   10 min
build views, both kits          0 min 06 s   5 min
check-design, both kits         13 min 33 s  none set
signoff, both kits together     14 min 21 s  35 min
couplings, both kits            0 min 01 s   none set
whole run                       33 min 31 s  60 min
==============================  ===========  ==========

The SG13G2 design of this commit runs the first stage at 25 nA a side and has 1233 transistor instances, against 1296 for the 8.5 nA design: the driver's upper device is drawn in 520 fingers of 2 um instead of 685 of 1 um, and the load composite has 180 fingers instead of 62. Its spec check took 680 s of the sign-off step, against 175 s for SKY130.

2. Earlier runs
===============

At commit d9022a0, with the 8.5 nA SG13G2 design and the small step, the same two-core run took 34 min 50 s while two ``paperpad study`` runs used the other six cores: 0 min 22 s to install, 5 min 44 s of tests, 0 min 12 s of views, 13 min 13 s of the design gate and 15 min 19 s of sign-off. The small step added 65 s to the SG13G2 spec check (721 s against 656 s at e407d5d) and 26 s to SKY130's (172 s against 146 s), and 2 min 37 s to the design gate.

At commit e407d5d, before the small step, the same two-core run took 30 min 32 s: 0 min 23 s to install, 5 min 08 s of tests, 0 min 07 s of views, 10 min 36 s of the design gate and 14 min 18 s of sign-off. The SG13G2 spec check took 656 s of that sign-off step, against 146 s for SKY130, because the thick-oxide netlist has 1296 transistor instances, 869 of them in the stage-2 driver. At commit 0c36140, with the thin-oxide SG13G2 first cut, the same two-core run took 20 min 10 s: 0 min 25 s to install, 2 min 33 s of tests, 0 min 07 s of views, 7 min 27 s of the design gate and 9 min 38 s of sign-off. At commit e9f5905, before the design gate and the sizing faults, the same two-core run took 13 min 36 s: 0 min 26 s to install, 2 min 46 s of tests, 4 min 37 s of views and 5 min 47 s of sign-off. At commit 547cb27, with the SKY130 configuration alone, it took 6 min 33 s.

3. KLayout runs at once
=======================

The kit's PCell library writes some of its modules to files of fixed names in the temporary folder while it loads, so KLayout runs that share /tmp can lose the library (DR-24). ``make layout-race`` starts eight ``paperpad layout --kit sg13g2`` runs at once, each in its own build folder, three rounds in a row, and counts the runs that ended without error and the device libraries written. At commit 8011a7f it was run three times on a clean clone on an 8-core machine while a .ci/run of the same commit ran beside it, and each of the three wrote 24 device libraries of 24. The .ci/run beside them passed with an empty HOME in 13 min 25 s on all eight cores, and the build log of every fault shows the size and layout steps of its own kit only.
