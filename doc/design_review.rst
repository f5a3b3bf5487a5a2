==================================
paperpad design review
==================================

1. Findings
===========

The plan was reviewed once before any design work. Its findings are kept below with the test or run of this repository that covers each, or "not covered yet" where none does. The review itself is held apart from this repository, and the plan carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 6 16 26 7 20 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - No input common mode works on SKY130 at ss_cold
     - The NMOS input stack needs VCM of 0.88 V or more at 1.62 V and -40 C, while the follower allows 0.73 V at most. The op-amp built that way kept 5 mV across its tail.
     - high
     - PMOS composite input pair. The window is computed at all seven corners and VCM is placed 50 mV inside it.
     - ``paperpad size`` sweeps VCM in unity feedback at all seven corners and stops where VCM is less than 50 mV inside. Tests ``test_vcm_just_past_each_edge_fails`` and ``test_empty_window_names_the_corner_and_device``. Sign-off rows at ss_cold.
   * - DR-2
     - Unstable in unity feedback at tt
     - Sized to the first plan, the phase margin was -22 degrees.
     - high
     - R2 bound from the p2 condition, R2 set by a short MP7, no capacitor, loop bench at seven corners before layout.
     - ``make check-design`` runs the loop bench on the schematic at seven corners and fails under 55 degrees or the kit's UGB gate, ``test_figure_just_past_each_limit_is_found``. Sign-off pm and ugb rows.
   * - DR-3
     - The open-loop servo fails on SG13G2
     - About 7 pA of gate current across a 1e12 Ohm servo moved inn by 7 V.
     - high
     - Servo of 1 kOhm and 1e9 F, and the bench prints servo_uv.
     - SKY130 ac bench with the servo and servo_uv, ``test_open_loop_and_loop_crossings_agree_on_the_schematic``. SG13G2 is not covered yet.
   * - DR-4
     - Strong-inversion targets can't be sized, and the composite's lower device leaves saturation
     - IC 10 at 10 nA needs L of 34 um or more, and a lower device biased at 0.12 against 0.005 keeps 82 mV.
     - high
     - Composites sized by their IC ratio (100 or more), lengths up to 16 um.
     - ``test_composite_vds_of_ratio_100`` and ``test_composite_vds_against_an_operating_point`` (ngspice, ratio 100, within 15%). The saturation margins of the upper devices at seven corners are printed by ``paperpad size``.
   * - DR-5
     - Tables taken at one condition miss the design's
     - Current per square 51% off at 0.42 um, 59% off at VDS 0.3 V, a mirror on SG13G2 at 19.7 uA against 8 uA.
     - medium
     - Tables over L, finger width, VDS and VSB, unit fingers, mirrors of equal length and finger width.
     - ``paperpad characterise`` tables over L, finger width, VDS and VSB at tt, ss_cold and ff_hot for both kits, with VSB on one fixed grid at every finger width, read by ``paperpad size`` at each device's own VDS and VSB. Tests ``test_tables_predict_id_and_gm_within_15_percent`` (three points a device set, weak to strong inversion, on each swept axis, and one on the 10 um finger of each driver's upper device), ``test_points_between_the_swept_values_within_15_percent`` (both kits), ``test_every_grid_vsb_is_read_at_every_finger_width_and_corner`` and ``test_sg13g2_mirror_ratio_predicted_and_simulated``. The kit characterisation report gives the figures.
   * - DR-6
     - A composite biased from a single diode keeps no region
     - A composite under a single diode's gate carried 0.35 uA against 4 uA.
     - medium
     - Every current source is one device mirrored from a diode of equal length and finger width.
     - ``test_every_current_source_matches_its_diode_in_length_and_finger``. The region table of check-design is not covered yet.
   * - DR-7
     - The planted faults crash or are caught for the wrong reason
     - The mn2 patch ended the build, doubling the tail alone can't fail 20 uA, and SG13G2 draws no poly of its own.
     - high
     - The design gate is apart from the build, mn2 sets minimum width, the tail fault halves MP6, the SG13G2 spacing fault cuts the placer's pitch.
     - The SKY130 layout faults output_open and poly_spacing in sign-off. The sizing faults and the tail-only case are not covered yet.
   * - DR-8
     - The offset budget is thinner than the 40-sample spread
     - 3 sigma of 9.76 mV, over 10 mV for 38% of seed sets.
     - medium
     - Total sigma 2.8 mV, all four composite pairs counted, a 300-sample run outside CI.
     - Sign-off offset rows over 40 samples. The 300-sample run is not covered yet.
   * - DR-9
     - The noise stretch row is out of reach at the planned bias
     - About 380 nV/rtHz white floor for pair and load at 10 nA a side.
     - low
     - The expected figure is stated and the row is measured.
     - Not covered yet (no noise bench).
   * - DR-10
     - The offset row bounded only the positive side
     - A design offset to the negative side would have passed at any size.
     - high
     - Both locked limits files bound the offset between -10 and 10 mV.
     - Sign-off offset row, which reports both ends.

2. Cases from the second review
===============================

Two cases from a second reading of the plan were tried with short simulations, and both held. The table gives what each run showed and what covers the case now.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 7 18 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - The composite load of stage 1 runs out of headroom at hot corners on SG13G2
     - A lone sg13_lv_nmos composite load (W/L 1/16 under 6.2/1, 10 nA, operating point per corner) put n1 at 169 mV at tt and 88 mV at ff 85 C. The upper device then keeps 2.9 UT of VDS at tt and 0.28 UT at ff 85 C, so it leaves saturation. On SKY130 the same check on the op-amp keeps at least 81 mV above the saturation voltage (MN2 at sf_hot).
     - high
     - The window of ``paperpad size`` holds both upper load devices saturated at all seven corners, which bounds n1 from below. On SG13G2 the load is a PMOS composite and the driver's VSG lifts n1 away from vdd (DR-14).
     - SKY130 and SG13G2: the saturation table of ``paperpad size``, which prints n1 - x at seven corners (SG13G2 at least 238 mV, ff_hot), and ``test_least_margin_names_its_device_and_corner_in_either_order``. SG13G2 sign-off rows at ff_hot.
   * - DR-12
     - The 1 kOhm servo loads the follower and takes about 15 dB off the gain
     - The ac bench with the 1 kOhm wired from out to inn read 90.4 dB and 57.9 kHz on the SKY130 schematic of commit d503d01 at tt, against 105.9 dB and 289.9 kHz with the servo buffered (one ngspice run of each).
     - high
     - The servo resistor is fed from a unity-gain VCVS that senses out, so the servo draws no current from the amplifier.
     - ``test_servo_does_not_load_the_output`` (a toy op-amp with 5 kOhm of output resistance reads 60.0 dB), and the ac and loop crossings agree within 10% on the schematic.
   * - DR-13
     - The mn2_weak_inversion fault as planned is not caught
     - MP2 and MP4 cut to one 0.42 um finger reach IC of about 0.03 and the SKY130 gain stays between 100.5 and 108.6 dB. The same cut on the load's MN2 and MN4 gives 77.1 to 81.4 dB.
     - high
     - The planned fault stays and is a listed miss where it is not caught, and mn2_load_min_width cuts the load's upper devices.
     - Both [[fault]] entries on each kit, with patches that pick the devices by role. On SKY130, mn2_weak_inversion kept 97.6 to 107.5 dB on the extracted netlist and is listed as not caught, and mn2_load_min_width is caught by the gain row (78.1 to 80.7 dB). The schematic runs of each fault are in the op-amp reports.
   * - DR-14
     - The n1 remedy of DR-11 drives the load into strong inversion and A1 collapses
     - A probe with the load's lower device near IC 20 kept A1 of 40.0 dB at ff_hot and a gain of 68.6 dB.
     - high
     - Lower devices of every composite at IC 1 or less, n1 lifted by the driver, the complementary form weighed against the SKY130 form.
     - ``paperpad size`` prints n1 - x, A1 and A2 at seven corners. ``test_n1_margin_from_the_tables_against_an_operating_point``. The SKY130 form on thin-oxide SG13G2 devices (tests/cases, recorded in the SG13G2 op-amp report, section 13) kept A1 of 17.7 to 30.6 dB and was dropped, and the thin-oxide complementary form met the window with A1 down to 22.8 dB at ff_hot. check-design fails where A1 falls under 50 dB (``test_figure_just_past_each_limit_is_found``), and the thick-oxide design of 36df7fc keeps 65.0 to 67.8 dB (SG13G2 op-amp, section 4).
   * - DR-15
     - mn2_load_min_width cannot fail on SG13G2 under the DR-11 remedy
     - Upper load devices already at the 0.3 um minimum leave the cut nothing to change.
     - medium
     - The load stays in weak inversion at a large ratio, and each sizing fault is run on the schematic when its patch is written.
     - The schematic run of every sizing fault at seven corners, recorded in the op-amp reports with ``paperpad check-design --design``. On SG13G2 the upper load device is one 1 um finger, so the cut to 0.3 um is 3.3-fold and moved the gain by 0.3 dB at most, and the gain row fails without any fault, so neither mn2 fault can turn it from pass to fail; both are listed.
   * - DR-16
     - A longer lower device or a larger ratio does not move n1
     - Lengthening the probe's lower load device left n1 at 0.291 V at ff_hot and took the n1-side upper device from +20 mV to -4 mV of margin.
     - medium
     - The driver's gate voltage is the lever, and the sizing prints n1 - x at every corner.
     - ``test_n1_margin_from_the_tables_against_an_operating_point`` (tables against an ngspice operating point at tt within 30 mV) and the SG13G2 sizing table.
   * - DR-17
     - The ac and loop UGBs disagree by more than 10% on a correct SG13G2 probe
     - With the ac bench driving inp alone, half of the drive is common mode, and the two UGBs were 11.9% apart at tt.
     - medium
     - The ac bench drives half the signal on inp and the opposite half at inn behind the servo capacitor.
     - ``test_open_loop_and_loop_crossings_agree_on_the_schematic`` on both kits (SG13G2 at tt: ac 360.0 kHz, loop 357.4 kHz).

3. Review of the thick-oxide change
===================================

The SG13G2 first cut missed the gain row, and the plan moved the devices on n1 to sg13_hv. One reviewer swapped models on the first-cut netlist without resizing and found the cases below, which belong to those unresized probes. The design of 36df7fc is the thick-oxide design at 25 nA a side, and the figures below are its own.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 7 18 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - The common-mode window closes at 1.08 V with a thick-oxide driver
     - The hv PMOS driver at 4 uA needed a VSG of 0.786 V at ss_cold, and the window shrank to about 20 mV.
     - high
     - The driver's VSG at ss_cold is a sizing target of about 0.70 V, and both forms are recomputed from the hv tables at seven corners.
     - IC tables of sg13_hv_nmos and sg13_hv_pmos at tt, ss_cold and ff_hot, ``test_tables_predict_id_and_gm_within_15_percent[sg13g2_hv]``. ``paperpad check-design --kit sg13g2`` at 36df7fc reads the driver's VSG at 0.684 V at ss_cold and a window of 0.74 to 0.94 V over the seven corners, with VCM 0.80 V 60 mV inside its lower edge, and ``test_driver_gate_voltage_from_the_sweep_against_an_operating_point`` checks the VSG readout. The SKY130 form on thick-oxide devices has no window (SG13G2 op-amp, section 2).
   * - DR-19
     - The UGB row fails at ss_hot once the driver is drawn at a legal length
     - A driver at L 0.4 um carried 337 um2 of gate on n1, and the UGB fell to 96 kHz at ss_hot with the first cut's wiring.
     - high
     - The upper driver's ratio is set by its role, a schematic UGB gate of 225 kHz on SG13G2, the tables and sizing refuse hv lengths under the model's, n1 and n2 kept short.
     - ``test_thick_oxide_length_under_the_model_minimum_fails`` for the tables and ``test_thick_oxide_length_just_under_its_minimum_fails`` for the sizing. check-design gates the SG13G2 schematic UGB at 225 kHz, ``test_each_kit_has_its_own_ugb_gate`` and the case at 224.99 kHz of ``test_figure_just_past_each_limit_is_found``. ``paperpad check-design --kit sg13g2`` at 36df7fc reads 231.0 kHz at sf_hot, the lowest of the seven corners, and the extracted UGB of ``signoff run signoff/opamp_sg13g2.toml`` at the same commit is 375.8 to 534.5 kHz, with n1 and n2 kept apart in the layout (SG13G2 op-amp, sections 6 and 8).
   * - DR-20
     - An hv current source under a thin-oxide diode starves its branch
     - MN7 hv under the thin-oxide diode MN11 carried 89 pA instead of 4.5 uA.
     - medium
     - A diode and every device mirrored from it share model, length and finger width.
     - ``test_every_sg13g2_current_source_shares_model_length_and_finger_with_its_diode``, and the region table of ``make check-design`` (every device within a factor of 3 of its IC at seven corners). ``test_every_current_source_matches_its_diode_in_length_and_finger`` covers SKY130.
   * - DR-21
     - The offset budget still uses the thin-oxide coefficients
     - sg13_hv_nmos and sg13_hv_pmos match at about 7.0 and 4.5 mV um, against 3.9 and 2.2 mV um thin-oxide.
     - medium
     - The hv devices are resized from their own coefficients.
     - The summary of the SG13G2 tables holds the hv Pelgrom coefficients (6.82 and 4.43 mV um at L 1 um, tt), ``test_thin_and_thick_oxide_are_read_side_by_side``. The sign-off offset row gives -5.21 to 4.51 mV at 3 sigma over 40 samples at 36df7fc, and ``signoff sim signoff/opamp_sg13g2.toml offset --samples 300`` on the extraction of 12dbd40 gives -4.77 to 4.51 mV, a sigma of 1.55 mV (SG13G2 op-amp, crossings, section 2).
   * - DR-22
     - A design-gate entry for mn2_weak_inversion that waits for a device name is never caught
     - The lower input device sits in triode by design, and after the cut its VDS is 2 to 5 mV.
     - medium
     - check-design compares each composite's lower-device VDS with UT ln(1 + ratio) at the ratio of the design file, and fails under half of it. The mn2_weak_inversion patches cut the drawing in the sizing and leave the design file's ratio, because the patch of 2b012af set the ratio with the cut, and no check against the design could then see it.
     - ``test_figure_just_past_each_limit_is_found`` (composite case), ``test_of_two_composites_only_the_one_under_half_is_found``, ``test_composite_vds_of_the_design_against_an_operating_point`` (ngspice at tt within 20% of UT ln(1 + ratio) drawn) and ``test_the_gate_fault_says_what_the_composite_check_prints``. In ``signoff run`` at 36df7fc the second mn2_weak_inversion entry is caught on SG13G2, where MN1 and MN3 keep 2.1 to 3.2 mV against half of 48.2 to 74.0 mV, and not on SKY130, where MP1 and MP3 keep 72.2 to 132.9 mV against half of 92.7 to 142.4 mV, because the SKY130 input composite's lower device (L 5 um) and upper device (L 0.5 um) differ in threshold, which holds its VDS at 200 to 241 mV in the design. signoff/pending lists the SKY130 entry (SG13G2 op-amp, section 9; SKY130 op-amp, section 7).

4. Review of the first-stage current change
============================================

Two cases came from runs on a clean clone of 2ce8727, and one reviewer of the first-stage current change found five more by hand calculation. The small-step bench, its row, the first-stage study, the 225 kHz gate of check-design, the SG13G2 routing rule and the coupling reader cover DR-23 and DR-25 to DR-29. The SKY130 routing rule is not built yet, and signoff/pending lists it (paperpad:couplings:sky130).

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 7 18 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-23
     - The loop probe does not see the input's coupling to n1
     - The SG13G2 extraction of 2ce8727 holds 27.3 fF from inp to n1. At tt a 10 mV step overshoots by 19.0% to 21.8%, where a two-pole loop of the measured 55 degrees overshoots by 13.3%, and the closed loop peaks by 2.29 dB against 1.15 dB on the schematic.
     - medium
     - benches/smallstep.sp and the overshoot_small row of 18% or less in both configurations; n1 and n2 on no track beside an input net, and the couplings in the report.
     - The bench: ``test_small_step_overshoot_of_the_two_pole_toy_on_both_edges`` and the other small-step tests. ``signoff sim signoff/opamp_sg13g2.toml smallstep`` on the extracted layout of 2e5b242 reads 20.5% (ff_hot) to 23.5% (ss_cold), against 12.6% to 13.5% on the schematic, so the row stands in signoff/pending; SKY130 reads 8.7% to 15.3% and meets it. ``test_sg13g2_nets_kept_apart_are_never_on_neighbouring_tracks`` for the routing rule and ``test_couplings_agree_with_ngspice_on_the_same_netlist`` for the reader. In ``signoff run signoff/opamp_sg13g2.toml`` at 370d3d7, inp couples to n1 by 7.0 fF and the step overshoots by 12.4% to 15.9% (SG13G2 op-amp, sections 7 and 8). The SKY130 layout does not follow the rule yet (paperpad:couplings:sky130).
   * - DR-24
     - Two KLayout runs at once lose the kit's PCell library
     - A SKY130 fault build ran the SG13G2 layout while the other sign-off ran its own, and the library's preprocessed module, a file of fixed name in /tmp, was deleted under it. Eight runs at once lost the library in 2 of 24 loads with a shared temporary folder.
     - high
     - Every KLayout run gets a temporary folder of its own, and a fault build remakes its own kit only.
     - ``test_every_klayout_run_gets_a_temporary_folder_of_its_own`` and ``test_fault_builds_remake_their_own_kit_only``. ``make layout-race`` (eight SG13G2 layouts at once, three rounds) wrote 24 device libraries of 24 at commit 8011a7f, three times in a row (CI times, section 3).
   * - DR-25
     - The step bench in sign-off breaks the CI budget
     - One corner of the step bench took 188 s on one core on the SG13G2 extraction, so seven corners add about 22 core-minutes.
     - high
     - The row reads the small step, whose edges have 32 us each; the step bench has no row, so sign-off does not run it, and it runs for the reports outside CI. The budget gets a measured line.
     - ``signoff sim`` of the small step at the seven corners took 3 min 49 s of CPU on the SG13G2 extraction of 2e5b242 and 31 s on SKY130. The two-core runs with the row: CI times, sections 1 and 2.
   * - DR-26
     - The signed-off SG13G2 design fails the 225 kHz gate, and so does every probe of the study
     - The signed-off design has 128.6 to 192.3 kHz on the schematic; the 50 nA probe keeps 52.7 degrees and the 100 nA probe 40.6 to 43.2 degrees against the 55 degree gate.
     - high
     - The gate is not lowered. The study sizes the driver's upper device to the gate at every point and takes a design only if it passes every gate of check-design at 225 kHz.
     - The study's table (SG13G2 op-amp, section 5): at 8.5 nA a driver ratio of 2.16 (MP8 332 um) gives 232.2 to 343.5 kHz at 62.1 to 65.1 degrees, and at 25 nA a ratio of 6.75 keeps every gate; 50 and 100 nA miss the 55 degree gate. The design of 36df7fc, at 25 nA, reads 231.0 to 337.2 kHz on the schematic in ``paperpad check-design --kit sg13g2``, which gates it at 225 kHz (SG13G2 op-amp, section 6).
   * - DR-27
     - The study assumed that the margin past 400 kHz moves only with the stage-2 and follower currents
     - The signed-off design carries at least 25.7 degrees of non-dominant lag at its UGB, yet the 50 nA probe kept 52.7 to 56.2 degrees at 2.5 times that frequency.
     - medium
     - The premise is dropped. The study prints the loop phase at 2 and 4 times the UGB and the poles of the mirror and tail nodes, and takes the load's lower device at its IC and at ten times it as an axis.
     - The study's tables (SG13G2 op-amp, section 5; SKY130 op-amp, section 9). With the driver held at the gate, the SG13G2 margin falls from 62.1 to 46.4 degrees (worst corner) from 8.5 to 100 nA, and the loop phase at twice the UGB from -123 to -156 degrees, while the d1 pole moves only from 46 to 75 kHz up to 61 to 100 kHz. ``test_mirror_pole_against_an_ac_run`` holds the d1 pole from gm over C to an AC run within 30%, and ``test_loop_phase_at_two_and_four_times_the_ugb_of_the_toy`` the two phases to a hand calculation.
   * - DR-28
     - The overshoot row is not predicted by the margin and is not measured before layout
     - A two-pole loop at 50.0 degrees overshoots by 18.1% (damping 0.478). The schematic of 2ce8727 peaks by 1.15 dB at 62.4 to 64.3 degrees, which a two-pole loop shows near 52 degrees.
     - medium
     - The row stays at 18%. check-design and the study print the schematic small step at every corner, and the row stands in signoff/pending until the layout meets it. Since commit 80de34e the small step runs in ``make check-step``, so that the design-gate faults of sign-off do not run it, and CI leaves it out for its time, since sign-off judges the small step on the extracted netlist at every corner (CI times, section 1).
     - check-design's table of the small step in the .ci/run at d9022a0 (12.6% to 13.5% on the SG13G2 schematic, 6.5% to 9.4% on SKY130); the study's tables. The SG13G2 row stood in signoff/pending until the design of 370d3d7 met it (12.4% to 15.9%, SG13G2 op-amp, section 8).
   * - DR-29
     - The routing rule leaves out the ibias to out loop, and an overshoot read against the end of a ringing window can read anywhere from 0 to twice the ring
     - 130 fF from out to ibias, a node of about 34 kOhm at 1 uA, reaches the mirror gates and n2 without passing the probe's break point.
     - medium
     - The overshoot is read from the level before the step and the nominal 10 mV, and a step that does not settle prints no row figure. out runs on no track beside ibias or a mirror gate net, and the report prints those couplings.
     - ``test_small_step_settles_as_one_pole_by_hand``, ``test_small_step_that_rings_past_its_window_prints_no_settling`` and ``test_small_step_of_an_output_at_a_rail_prints_no_row_figure``. ``test_sg13g2_nets_kept_apart_are_never_on_neighbouring_tracks`` for the routing rule on SG13G2, and the report's coupling table (SG13G2 op-amp, section 7: out to ibias 15.75 fF, to nb 0.12 fF, to d1 0.00 fF at 370d3d7). SKY130: not covered yet (paperpad:couplings:sky130).

5. Review of the second study round and the CI budget
=====================================================

Runs on clean clones of 2b012af came first: .ci/run took 40 min 11 s on eight cores of a slow host and 66 min 18 s on two. One reviewer of the second study round and the CI budget then found DR-30 to DR-34, and DR-35 came from timing the sign-off decks. Each is covered below, DR-32 and DR-33 by the second round of the first-stage study.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 7 18 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-30
     - Sweeping the window from VCM outward saves no time
     - At ss_cold the SKY130 sweep from 0.30 V up and then down took 79 s and 18 s in ngspice's hsa mode, with gmin stepping at 87 and 11 points, against 90 s for the full sweep. On SG13G2 the points under the 0.74 V lower edge took 329 s, against 23 s from 0.80 to 1.08 V.
     - high
     - Each sweep runs outward from VCM and stops one step past its first failing point. The sweeps run outside the kit's compatibility mode, and on SKY130 the two points either side of each edge run again in hsa mode, where the least margin must fall on the same side of 0 and within 1 mV of the sweep's.
     - ``test_each_sweep_stops_one_step_past_its_first_failing_point``, ``test_sweeps_are_joined_at_vcm_in_rising_order``, ``test_sweeps_from_two_starting_points_fail``, ``test_an_edge_on_the_other_side_in_the_kit_mode_fails`` and ``test_a_least_margin_just_past_the_agreement_fails``. check-design in every .ci/run holds the SKY130 edges in hsa mode at seven corners. Every edge of both kits at seven corners is where it was at 2b012af, and the sweeps of the seven corners took 56 s in all on SKY130, with 37 s more for the edge runs in hsa mode, against 465 s, and 66 s on SG13G2 against 317 s (CI times, section 4).
   * - DR-31
     - A loop time taken beside the run lets a run over the hour pass
     - The same 20 million additions took 1.39 s in a function and 4.22 s at module level, 2.73 to 4.80 s on one pinned core within a minute, and 9.7 to 19.7 s on two cores shared with the run. A 66 min run read against a loop of 7.5 s normalises to 44 min.
     - high
     - .ci/host_speed.py, the loop in a function, run by the project's interpreter five times on one pinned core, prints the median. .ci/run runs it alone before the tests and after the last step. Each two-core run is recorded with its wall, user and system time and both medians.
     - CI times, sections 1 and 2: the two-core run at 87cc465, 20 min 13 s with medians of 0.66 s and 0.76 s, 38 min 53 s scaled by the faster, and at 9ecf5e1, with the design-gate faults, 25 min 01 s with medians of 1.42 s and 0.78 s, 40 min 44 s scaled by the faster, and at 79afcc5, after the second study round, 25 min 34 s with medians of 1.11 s and 0.69 s, 47 min 04 s scaled by the faster.
   * - DR-32
     - A schematic margin of 60 degrees lets through points that fail after extraction
     - At 25 nA extraction took the SG13G2 margin from 68.1 to 58.6 degrees and raised the small step from 10.4% to 15.9%, because the hv models give a schematic instance three times the overlap of an extracted one (34.7 nm against 10.7 nm). The lag past the UGB steepens with the current, so a 55 nA point at about 62 degrees could land near 51 degrees extracted.
     - medium
     - The study takes a point only if it keeps the extraction allowances of the last extraction. On SG13G2 the loop bench runs again with every transistor at pre_layout=0 and must keep 50 degrees. On SKY130 the schematic margin must exceed 50 degrees by the last extraction's loss (1.1 degrees) plus 5. On both the schematic small step must stay at 18% less the last extraction's rise, 12.5% on SG13G2 and 12.1% on SKY130.
     - ``test_allowances_just_inside_and_past_each_limit``, ``test_allowances_of_an_unsettled_step_or_a_missing_margin_fail``, ``test_post_layout_sets_every_transistor_and_nothing_else`` and ``test_post_layout_overlap_by_hand``, which holds the gate-drain overlap of sg13_hv_pmos at both settings to eps_ox W LOV / TOXOVO from the model card within 1% (0.345 fF and 0.107 fF for 2 um). ``test_post_layout_loop_against_the_schematic`` runs in ``make test-slow``, and ``pytest -s -m slow -k post_layout_loop`` at commit 094837a printed, for the committed SG13G2 cell at tt, 273.5 kHz and 69.3 degrees on the schematic against 857.6 kHz and 58.3 degrees at pre_layout=0. The study's second round (SG13G2 op-amp, section 5.2; SKY130 op-amp, section 9.1): no SG13G2 point keeps 50 degrees at pre_layout=0 (19.8 to 48.1 degrees), and every SG13G2 point misses the small-step allowance at one corner or more. On SKY130 the 50 and 100 nA points with the design's load keep both allowances, and the 150 nA point misses the small step's by 0.1 points at ff_cold (12.2%).
   * - DR-33
     - The mirror-pole placement rule rejects every SG13G2 point
     - The d1 pole sat at 46.4 to 100.2 kHz at every current of the first round, against a fifth of the lowest UGB and twice the highest, and its lag at the UGB is 10.5 to 12.5 degrees in either allowed place against 11.2 degrees where it is.
     - medium
     - No placement rule. The study prints the pole-zero pair's lag at each corner's UGB, a pole at p and a zero at 2 p, and the measured margin decides.
     - ``test_mirror_lag_by_hand`` (19.47 degrees at 1.41 p, 10.49 at 5 p, 12.53 at p / 2) and ``test_mirror_pole_against_an_ac_run``. The study's second round: on SG13G2 the pole lies at 49 to 105 kHz and lags by 10.8 to 14.4 degrees at the UGB at every point (SG13G2 op-amp, section 5.2).
   * - DR-34
     - The memory bound allows the run that ran out of memory
     - Eight SKY130 runs of about 3 GB at 100 nA ran out of a machine of 24 GB available, and a bound of 24 GB over 3 GB allows eight again. One pool holds every point of a kit, so a count set from the 0.4 GB of an 8.5 nA run would allow 60.
     - medium
     - Every pool runs at most the smaller of its cores and three quarters of MemAvailable at its start over the peak of its largest run. The peak of each kind of run is a fixed part and a part per transistor instance, measured on both kits on the committed cell and on a study point at 100 nA a side (paperpad/spice.py).
     - ``test_a_run_near_or_over_the_memory_runs_alone``, ``test_unequal_figures_take_the_largest_in_any_order``, ``test_width_is_the_fewer_of_cores_and_runs_that_fit``, ``test_meminfo_without_a_clean_memavailable_line_fails``, ``test_missing_meminfo_fails_before_any_run`` and ``test_sky130_study_points_at_100_na_share_24_gib_five_at_most``. The second round of the study ran every SKY130 point to the end at commit ee30bb5, the 100 and 150 nA points of 2588 and 3840 transistor instances among them, in one pool for each width that the runs' peak memory allows, and no run failed for memory (SKY130 op-amp, section 9.1).
   * - DR-35
     - The operating point of every analysis costs most of the sign-off run
     - On the SG13G2 extraction of 2b012af one op at ss_cold takes 15.3 s with the noopiter option, and one sign-off run solves about 110 of them, most of the 1465 s that the SG13G2 spec check took on two cores of the slow host.
     - high
     - ``paperpad size`` writes nodesets of the named nets from the schematic's operating point at ss_cold into the kit's bench parameters, a net that follows the supply given from vdd. From the nets at tt, which the finding proposed, Newton fell back to gmin stepping at the cold corners of both extracted cells, and from those at ss_cold it did not at any corner. noopiter is dropped, and both configurations set reltol to 1e-4, because from a nodeset at the default of 1e-3 Newton can stop far enough off on the high-impedance node d1 that the small step reads the drift as an edge that did not settle.
     - ``test_operating_point_with_and_without_the_nodesets`` (both kits, seven corners, every named net, the supply current and the offset) and ``test_every_bench_figure_with_and_without_the_nodesets_at_every_corner``, which runs outside CI and passed at e0019f6. The power-up of the step bench reached VCM at every corner of both kits. The sign-off figures of both kits at 87cc465 against those of 2b012af, and the spec check times (CI times, section 5).
   * - DR-36
     - Reports kept earlier-layout figures and omitted the source on inp
     - SKY130 crossings UGB 137.3 kHz, shipped layout 120.36 kHz
     - low
     - Benches run again at 354f9d0, ideal source stated
     - The crossings and op-amp reports of both kits

6. Not reached
==============

Leakage against weak-inversion currents at 85 C, the loop bench with extracted parasitics at ff_cold and fs_cold, the inputs of the paper-table parser and the run times of DRC and LVS were not reached by the review. The loop bench now runs at all seven corners on the extracted netlist in sign-off, which covers the second of these.
