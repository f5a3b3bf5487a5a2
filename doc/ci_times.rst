==================================
paperpad CI times
==================================

1. Steps
========

The times below are those of one run of .ci/run on a clean clone at commit e9f5905, with an empty HOME, held to two cores by ``taskset -c 0,1`` on an 8-core machine. Both kits are built and both sign-off runs go side by side. Every apt package was already on the machine, so apt-get did not run. The table gives each step against its budget.

==============================  ===========  ==========
Step                            Time         Budget
==============================  ===========  ==========
install (virtual environment)   0 min 26 s   5 min
make test                       2 min 46 s   10 min
build views, both kits          4 min 37 s   5 min
signoff, both kits together     5 min 47 s   35 min
whole run                       13 min 36 s  60 min
==============================  ===========  ==========

Most of the view build is the common-mode window of ``paperpad size``, seven DC sweeps of the schematic in 10 mV steps a kit, and on SG13G2 the KLayout run that writes the device PCells. Most of the sign-off time is the SG13G2 spec group (319 s), whose 1005-device extracted netlist is the larger of the two.

2. Earlier run
==============

At commit 547cb27, with the SKY130 configuration alone, the same two-core run took 6 min 33 s: 0 min 29 s to install, 0 min 37 s of tests, 4 min 25 s of views and 1 min 02 s of sign-off.
