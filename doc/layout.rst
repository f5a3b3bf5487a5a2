==================================
Op-amp layout
==================================

1. Floorplan
============

``paperpad layout --kit KIT`` draws the op-amp from cells/opamp_KIT.spice with one placer and router for both kits. The devices are split into groups, each group sits in its own tap ring (a substrate ring round NMOS, an n-well ring round PMOS), and the rings are stacked one above the other with the same width. Every net that leaves a channel runs on a met2 trunk to the right of the rings, where the six ports are labelled. The input pair, the composite load and the stage-2 driver are common-centroid groups (section 2). The other groups are packed in rows in netlist order.

The pictures below are drawn by ``make floorplans`` (``klayout -zz`` with paperpad/layout/floorplan.py and the kit's layer properties) from the layouts of the .ci/run at commit 0fe86f6.

.. image:: plots/floorplan_sky130.png
   :width: 100%

.. image:: plots/floorplan_sg13g2.png
   :height: 800px

The table gives the outline of each kit as ``paperpad layout`` printed it at commit 0fe86f6, against the layout of commit 950fde6, whose groups were packed in netlist order with no dummies.

======  ===================  ==========  ===================  ==========  ======
Kit     950fde6 um           um2         0fe86f6 um           um2         Change
======  ===================  ==========  ===================  ==========  ======
SKY130  61.12 by 95.64       5845        119.06 by 79.78      9498        +62%
SG13G2  51.25 by 339.28      17388       51.52 by 384.46      19807       +14%
======  ===================  ==========  ===================  ==========  ======

On SKY130 the outline grows with the load's lower devices, whose rows of two 16 um units between two dummies set the width of every ring (70 um), and with the single row of the input pair's upper devices (107 um, section 2). On SG13G2 the rows are held to 36 um by the latch-up distance, and the dummies and the shorter runs of one device added rows. Both stay under the 20000 um2 of the area stretch row, SG13G2 by 1%.

2. Common-centroid groups
=========================

Each pair of a matched group is drawn from unit fingers. Two devices of one unit size (model, finger width and length) are interleaved in the order A B B A A B B A and so on. Where all their units fit one row, they take that row, whose order is mirrored about its middle to within one unit. Otherwise they take pairs of rows with the same count, the second row in the order B A A B, and the pairs alternate which row comes first, so that an odd count per row cancels over two pairs. Two devices of different unit sizes (the stage-2 driver's lower and upper devices) cannot share a row pitch, so each row holds one device: the device with fewer rows sits in the middle, and the other one's rows are split evenly above and below (B A A B by rows), each row centred in the ring. A dummy unit of the neighbouring size closes each row end. Its gate, source and drain are joined in met1 to the ring's metal, so LVS drops it as a shorted device and the schematic carries no dummy.

Every second row is turned upside down, so that two rows share the channel of their gate sides and the next two that of their source sides. Where two interleaved rows face each other with their gates, the upper row is also mirrored end to end, which puts its gate pads at the other end of each section, and the gate pads move out from the diffusion where a section is too short to leave room for the bus stubs of both rows between them. Where both pairs of a composite take one row each, the two rows are turned so that they face each other with the buses of the composite's inner nodes (xa and xb, which both kits keep on the buses away from the gate bars), so that those nodes take one channel and no trunk.

The table gives the arrangement that ``paperpad layout`` printed at commit 0fe86f6, from the bottom row up. A run of one letter is one section.

======  ==============  ====  ==================================================================
Kit     Group           Rows  Arrangement
======  ==============  ====  ==================================================================
SKY130  input pair      2     MP1/MP3 ABBAABBA (turned), then MP2/MP4 ABBA... in one row of 74 units
SKY130  composite load  6     MN1/MN3 ABB, BAA, BAA, ABB, then MN2/MN4 ABBA... and BAAB... of 47 units each
SKY130  stage-2 driver  3     MN8 (43 units), MN7 (5), MN8 (43)
SG13G2  input pair      8     MN1/MN3 ABBA, BAAB, then MN2/MN4 in rows of 7 and 6 units
SG13G2  composite load  30    MP1/MP3 in 14 rows of 4 and 3 units, then MP2/MP4 in 16 rows of 8
SG13G2  stage-2 driver  31    MP8 in 11 rows (23 and 24 units), MP7 in 9 rows (20 and 21), MP8 in 11 rows
======  ==============  ====  ==================================================================

The nearest interleave that the counts allow departs from two rows of ABBA and BAAB in three places. The SKY130 input pair draws each of its pairs in one row, because its 74 upper units fit a row of 107 um (the SKY130 target row length is 110 um), and with two rows a pair the inner nodes xa and xb would reach channels on both sides of the rows and so a trunk. The stage-2 driver's devices differ in length and finger width, so it is balanced by rows. Pairs with an odd count per row (SKY130 MN1/MN3, SG13G2 MN2/MN4 and MP1/MP3) leave the y centroids apart by a fraction of a row pitch.

3. Ring and centroid check
==========================

``paperpad check-rings --kit KIT`` (``make check-rings``, run by CI after the layout) reads the GDS with klayout.db. The layout tags each diffusion and gate rectangle (SKY130) and each unit cell (SG13G2) with its device's name as GDS property 1, and the check takes each finger's gate as the tagged poly over the tagged diffusion. For each matched group it finds the merged tap of the group's kind (p+ tap outside the n-well round NMOS, n+ tap in the n-well round PMOS) whose hole holds the group, counts the contacts on it, and follows the contacts, metal and vias to the labelled net, which must be vss for a substrate ring and vdd for an n-well ring. For each pair it gives the centroid of each device's gates and the distance between them, which must be under the finger pitch, the least distance between neighbouring gates of the pair in one row. It fails, naming the group, on a ring with a gap, a missing ring, a ring without contacts, a ring on the wrong rail or on no labelled net, a pair at one pitch or more, a missing device, and a missing or unreadable GDS.

tests/test_rings.py edits copies of the built GDS with the generator tests/cases/make_ring_cases.py (a slot cut across one ring side, a ring taken away, its contacts taken away, its tie moved to the other rail's trunk, a label taken away, one device's gates moved in x), and each edit fails with the group named. A move of MP4 that puts its centroid 5 nm inside and 5 nm past the pitch of MP2/MP4 passes and fails. The distance of SKY130 MP2/MP4 and SG13G2 MN2/MN4 is held to the mean of the gate centres that the placer itself records, within 1 nm. The fault entries ring_gap and sg13g2_ring_gap plant a 1 um gap in the left side of every ring through the generator, and sign-off runs ``make check-rings`` on the planted copy, which must say that a ring has a gap.

The table gives the output of ``make check-rings`` in the .ci/run at commit 0fe86f6, on a clean clone with an empty HOME.

==============  ======  =====  ====  ========  =======  ===========  ========
Group           Kit     Ring   Net   Contacts  Pair     Distance um  Pitch um
==============  ======  =====  ====  ========  =======  ===========  ========
input pair      SKY130  n-tap  vdd   510       MP1/MP3  0.000        5.280
\                                              MP2/MP4  0.054        0.780
composite load  SKY130  p-tap  vss   1192      MN1/MN3  0.000        16.280
\                                              MN2/MN4  0.098        1.280
stage-2 driver  SKY130  p-tap  vss   680       MN7/MN8  0.000        0.430
input pair      SG13G2  p-tap  vss   215       MN1/MN3  0.000        4.890
\                                              MN2/MN4  0.312        2.890
composite load  SG13G2  n-tap  vdd   463       MP1/MP3  0.000        4.890
\                                              MP2/MP4  0.000        2.890
stage-2 driver  SG13G2  n-tap  vdd   443       MP7/MP8  0.038        1.290
==============  ======  =====  ====  ========  =======  ===========  ========

Every ring was found closed, with contacts, on its rail, and every pair passed. Both kits printed that their three matched groups passed.

4. Routing
==========

On SKY130 no pair of nets is kept apart yet (signoff/pending, paperpad:couplings:sky130). At 8.5 nA a side the poles of the input composite's inner nodes and of the tail lie within a few times the UGB, and the small step is the row that their wiring moves. Probes on working copies that were not committed, so their figures are not given here, drew the SKY130 input pair in four rows, or kept the SG13G2 pairs of nets apart on SKY130 as well, and each missed the overshoot_small row at ss_cold, where the layout of commit 0fe86f6 reads 17.45% against 18%. Runs of the small step on copies of those extractions with the capacitors of one net taken out, made by a script kept outside the repository, lowered the overshoot most where the net was xb or the tail, and raised it where the net was n1. The SKY130 layout therefore keeps its inner nodes in one channel, as section 2 describes, and leaves the pairs of nets to the routing rules that are still open.

The table gives the couplings that ``make couplings`` read from the extractions of the same .ci/run, against those of the layouts of commit 950fde6, read by ``paperpad couplings --kit KIT`` at that commit from the extraction of ``signoff run signoff/opamp_KIT.toml --only drc,lvs,pex`` on a clean clone of it.

======  ======  ==============  ==============  ==============  ==============
From    To      SKY130 before   SKY130 0fe86f6  SG13G2 before   SG13G2 0fe86f6
======  ======  ==============  ==============  ==============  ==============
inp     n1      12.48           19.97           6.96            10.09
inp     n2      0.00            0.00            0.00            0.00
inn     n1      0.00            1.93            0.24            1.54
inn     n2      0.02            0.00            0.00            0.00
out     ibias   0.00            0.00            15.75           12.98
out     nb      7.92            13.52           0.12            0.06
out     d1      0.09            0.09            0.00            0.00
======  ======  ==============  ==============  ==============  ==============

On SG13G2 the rules of APART keep every pair of the table apart track to track, which ``test_sg13g2_nets_kept_apart_are_never_on_neighbouring_tracks`` checks on the router's channels. On SKY130 the drain of MP4 (n1) lies on the bus over its gate bar (inp), and n1 shares the channel of the upper row's gate side with inp and inn.
