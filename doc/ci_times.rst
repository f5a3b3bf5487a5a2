==================================
paperpad CI times
==================================

1. Steps
========

The times below are those of one run of .ci/run on a clean clone at commit 0c36140, with an empty HOME, held to two cores by ``taskset -c 0,1`` on an 8-core machine. Both kits are built, both go through the design gate, and both sign-off runs go side by side, each with eight benches and five faults. Every apt package was already on the machine, so apt-get did not run. The table gives each step against its budget.

==============================  ===========  ==========
Step                            Time         Budget
==============================  ===========  ==========
install (virtual environment)   0 min 25 s   5 min
make test                       2 min 33 s   10 min
build views, both kits          0 min 07 s   5 min
check-design, both kits         7 min 27 s   none set
signoff, both kits together     9 min 38 s   35 min
whole run                       20 min 10 s  60 min
==============================  ===========  ==========

The view build is short since the common-mode window moved from ``paperpad size`` into ``paperpad check-design``, whose seven DC sweeps a kit, with the region table and the loop, ac and op benches on the schematic, now take most of the time before sign-off.

2. Earlier runs
===============

At commit e9f5905, before the design gate and the sizing faults, the same two-core run took 13 min 36 s: 0 min 26 s to install, 2 min 46 s of tests, 4 min 37 s of views and 5 min 47 s of sign-off. At commit 547cb27, with the SKY130 configuration alone, it took 6 min 33 s.
