# paperpad

paperpad sizes the three-stage composite cascode op-amp of "A 97dB, 21 μW uncompensated CMOS Operational Amplifier Design for Biomedical Applications" by its inversion-coefficient method, and takes it to a laid-out and extracted block on SKY130 (1.8 V) and SG13G2 (1.2 V). On SKY130 the input pair is PMOS, so the paper's circuit appears with its polarity turned over, and the block meets every binding row of the specification and misses the noise stretch row, while sign-off stays OPEN on two entries of one planted fault that neither the design nor the design gate can fail (signoff/pending). On SG13G2 the input pair is NMOS, as in the paper, with a PMOS composite load and driver, the devices on the first-stage output are thick-oxide, and the first stage runs at 25 nA a side, the current that the first-stage study picks. It meets every binding row of the specification and misses the noise stretch row, while sign-off stays OPEN on one planted sizing fault that the design cannot fail (signoff/pending).

## 1. Set-up

Two commands do all the set-up on a fresh machine, from the repository's root.

    make          # builds every view and runs sign-off
    make test     # runs the tests

`make` creates the virtual environment (.venv, Python 3.11) on first use and installs the package with numpy, scipy, pandas, matplotlib, gdstk, spicelib, klayout, pytest and pytest-xdist from PyPI. Every package named in the plan is served there, so none is replaced. `make test` runs one pytest worker on each core that the process may use, every test and every ngspice run of it in the test's own folder. `make test-slow` runs the tests that CI leaves out for their time: every bench at every corner of both kits with and without the nodesets of section 3.

The tools below must be installed on the machine and are not installed by the Makefile.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3, netgen | extraction and LVS, through signoff |
| KLayout 0.30 | DRC, through signoff |
| signoff | the project's sign-off |
| process kits | sky130A and ihp-sg13g2 under $PDK_ROOT |

## 2. Sign-off

`signoff` is the project's sign-off tool and is required. `make` runs `signoff run signoff/opamp_sky130.toml` and `signoff run signoff/opamp_sg13g2.toml`, which judge DRC, LVS, extraction, the benches on the extracted netlist at the seven corners of the specification, the 40-sample offset and the planted faults. Each configuration adds one row of the project's own, overshoot_small: a 10 mV step up and down in unity feedback (benches/smallstep.sp) may overshoot by 18% at most at every corner, because the loop bench breaks the loop at one point and cannot see a path around the first stage. The 100 mV step and power-up bench (benches/step.sp) has no row, so sign-off does not run it; `signoff sim signoff/opamp_KIT.toml step` runs it for the reports, outside CI. Each fault's build remakes the views of its own kit only (`make netlist layout KITS=sky130`, for example), so no fault of one kit runs the other kit's tools. The cut of the input composite's upper devices (mn2_weak_inversion) also runs against the design gate, as an entry whose command is `make check-design KITS=KIT` and which must print the composite check's message for the input composite. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which also holds every part of the plan not built yet. The specification itself is the locked files signoff/opamp_sky130.limits.toml and signoff/opamp_sg13g2.limits.toml, copied unchanged with `rsync -rl --exclude pending ../shared/lock/ .`.

LVS on both kits is the sign-off command's own check, Magic extraction matched by netgen. The SG13G2 use case names the kit's KLayout LVS deck, but the specification says that calling the command delivers the LVS check, and the project writes no runner of its own for a check that the command makes, so the kit's KLayout LVS deck is not run. This is a departure from the use case's wording. DRC on both kits runs the kit's KLayout deck through the command.

## 3. Flow

Each step reads only what the step before it wrote.

| Command | Reads | Writes |
|---|---|---|
| `paperpad characterise --kit KIT` | the kit's models and the corners of signoff/opamp_KIT.limits.toml | kits/KIT/ic_MODEL.csv (one a device), kits/KIT/summary.csv |
| `paperpad plot --kit KIT` | kits/KIT/ic_MODEL.csv | doc/plots/KIT_DEVICE_CORNER.png |
| `paperpad paper --kit sky130 sg13g2 --doc` | the paper's text in tests/fixtures/, the IC tables | doc/paper_recompute.rst |
| `paperpad size --kit sky130` | designs/opamp_sky130.toml, the IC tables | cells/opamp_sky130.spice, benches/kit_sky130.sp (bench parameters and nodesets) |
| `paperpad size --kit sg13g2` | designs/opamp_sg13g2.toml, the IC tables | cells/opamp_sg13g2.spice, benches/kit_sg13g2.sp (bench parameters and nodesets) |
| `paperpad check-design --kit KIT` | the design, cells/opamp_KIT.spice, benches/ | a report on the terminal; fails naming the device or figure and the corner |
| `paperpad check-step --kit KIT` | the design, cells/opamp_KIT.spice, benches/ | the small step on the schematic at every corner, on the terminal |
| `paperpad layout --kit KIT` | cells/opamp_KIT.spice (on SG13G2 also the kit's PCells, through `klayout -zz`) | build/layout/KIT/opamp.gds, and the rows of each common-centroid group on the terminal |
| `paperpad check-rings --kit KIT` | build/layout/KIT/opamp.gds, or `--gds FILE` | the tap ring and the pair centroids of each common-centroid group, on the terminal; fails naming the group |
| `paperpad study --kit KIT` | the design, the IC tables, benches/ | the first-stage current study of the plan's section 2.8 at every corner, on the terminal |
| `paperpad couplings --kit KIT` | build/signoff/opamp_KIT/netlists/opamp.spice, or `--netlist FILE` | the capacitance from inp and inn to n1 and n2 and from out to ibias, nb and d1, on the terminal |
| `signoff run signoff/opamp_KIT.toml` | all of the above, benches/ | build/signoff/opamp_KIT/ |

`paperpad size` never stops on a design figure, so that a planted sizing fault always reaches sign-off. It runs the schematic in unity feedback at ss_cold and writes the voltage of each named net (out, ibias, n1, n2, d1, z, xa, xb, ya, yb, nb, tail) into the kit's bench parameters as a nodeset, from vdd where the net moves by more than half of a supply step. Every bench, in check-design and in sign-off, starts its operating point there. From the nets at ss_cold, where every threshold is highest, Newton reached the operating point at all seven corners of both extracted cells, while from those at tt it fell back to gmin stepping at the cold corners. Both sign-off configurations set reltol to 1e-4, because from a nodeset Newton stops within reltol of the true point, and at the default of 1e-3 the high-impedance node d1 can start far enough off that the small step reads the drift before its edge as an edge that did not settle. `paperpad check-design` (make check-design, run by CI on both kits) is the gate before layout. It sweeps the input common mode in unity feedback at every corner, from VCM up and from VCM down, each sweep stopping one 10 mV step past the first point where a margin fails, and fails, naming the corner, where VCM lies less than 50 mV inside the window in which every current source and every upper composite device stays saturated. The sweeps run outside the kit's compatibility mode, because with the sky130 models in ngspice's hsa mode nearly every point goes through gmin stepping. On SKY130 the two points either side of each edge are then run again in hsa mode, and check-design fails where the least margin there falls on the other side of 0 or moves by more than 1 mV. It also fails where a device leaves saturation at VCM, where A1 falls under 50 dB, where a device runs at an IC more than three times off the one asked, or where the loop bench on the schematic gives under 55 degrees or the kit's UGB gate (120 kHz on SKY130, 225 kHz on SG13G2, where the thin-oxide first cut's extraction kept 0.45 of the schematic UGB). It also fails, naming the composite and the corner, where the lower device of a composite keeps under half of UT ln(1 + ratio) of VDS at VCM, at the ratio of the design file, since those devices sit in triode by design and the saturation test passes them. The op bench runs first at every corner, and where its device regions or composites already fail the gate (and are not listed), check-design stops there and says that the sweeps and the other benches were not run, so that a planted fault does not pay for them. `paperpad check-step` (make check-step) prints the small step's overshoot and settling on the schematic at every corner, which gate nothing before layout. It runs apart from check-design, because each design-gate fault of sign-off runs check-design twice, on a clean copy and on the planted one, and CI does not run it, because sign-off's overshoot_small row judges the small step on the extracted netlist at every corner and the two-core run has no time for it (CI times, section 1). An item that stands in signoff/pending as paperpad:check-design:KIT:ITEM is printed as listed, and a listed item that passes fails the run.

Every pool of ngspice runs (characterise, size, check-design, check-step, study) runs at most as many runs side by side as the smaller of the cores that the process may use and three quarters of MemAvailable at the pool's start over the peak resident memory of its largest run. The peak of each kind of run is a fixed part and a part for each transistor instance, measured on both kits on the committed cell and on a study point at 100 nA a side by a script that the repository does not keep, and written with the measured figures in paperpad/spice.py. On those figures a SKY130 op at 100 nA a side holds 3.2 GiB and a noise run 4.6 GiB, so a pool that holds such a noise run is held to three runs at a time on a machine of 24 GiB.

`paperpad study` runs the second round of the first-stage current study on the schematic. On SG13G2 it sizes the design again at 55, 75 and 100 nA a side (pair, load and tail scaled at their ICs), each with the input composite's lower device at IC 0.05 and 0.1. On SKY130 it takes 50, 100 and 150 nA a side, each with the load composite at its design IC and at the highest of 2, 4, 8 and so on to 256 times it that keeps A1 at 50 dB and the common-mode window at every corner. A search of the window and gain benches at the lowest current finds that factor first, because at fixed ICs the gate voltages and the gains stay as the widths scale, and every point is judged on all gates again. The tail mirrors the NMOS or PMOS reference at the same IC, so its current is set by its whole units. Each point draws the tail in the finger that the tables hold at its length whose units come nearest its IC, and prints the current that the input device carries at each corner. For each point the driver's upper device, drawn in the widest finger that the tables hold at its length (10 um at L 0.15 um on SKY130 and L 0.4 um on SG13G2), is sized so that the lowest UGB of the seven corners lies 3% over the schematic gate (225 kHz on SG13G2, 120 kHz on SKY130): a loop run of the design's own point sets where each point starts, and three rounds of the loop bench follow at the three corners of the lowest UGB in that run. It then prints, at every corner, the noise at 1 kHz with the shares of the input pair and the load and the flicker part of each, UGB, phase margin, on SG13G2 the phase margin of the loop run again with every transistor at pre_layout=0, the loop phase at 2 and 4 times the UGB, the mirror pole of d1 and the lag of its pole-zero pair at the UGB, the tail pole, the small step's overshoot, gain and IDD. Each point also gives the driver's width, the gate area, the drawn area of the box that the layout generator places for its netlist, the count of transistor instances, every gate of check-design that it misses and every extraction allowance that it misses. The allowances come from the last extraction of each kit: on SG13G2 the margin at pre_layout=0 must be 50 degrees or more, on SKY130 the schematic margin must exceed 56.1 degrees, and the small step must stay at 12.5% (SG13G2) or 12.1% (SKY130) or less. The lowest-noise point that keeps every gate and allowance, or where none does, the lowest-noise point that keeps every gate, runs once more with the follower raised to the current that takes the worst supply current to 15 uA. The runs of a kit go into one process pool for each width that their peak memory allows, and a run that fails for memory runs again alone. Every bench starts from nodesets of the point's own netlist, as `paperpad size` writes them for the design. It names the point that keeps every gate and allowance, meets 200 nV/rtHz and keeps 60 degrees at every corner, or says that none does. `--currents` chooses other currents. The round's record goes to build/study/KIT/round.pickle, and `--resume` takes the points of that record as they stand and runs only those missing from it and those that `--again` names. It changes no design file and is not part of CI.

`paperpad characterise` sweeps the devices of a kit (KIT is sky130 or sg13g2) at tt, ss_cold and ff_hot over L, finger width, VDS and VSB, with one ngspice run a folder. On SKY130 these are nfet_01v8 and pfet_01v8, and on SG13G2 the thin-oxide sg13_lv_nmos and sg13_lv_pmos and the thick-oxide sg13_hv_nmos and sg13_hv_pmos. The lookups take a device by its model name, so a design can mix thin and thick oxide. `make characterise` runs it for both kits and then `make plots`, and `make characterise-scaling` times the SG13G2 sweep with one worker and with every core and compares the tables of both runs with the committed ones. The full sweep is not part of `make` or CI. The tables are committed, and `make test` re-simulates only the bias points of the prediction test, which must agree with the tables within 15% in ID and gm. The kit characterisation report gives the method and the figures.

`paperpad paper` recomputes the inversion coefficients of the paper's Table I with each kit's tt I0 and prints them beside the paper's claims, as a comparison with no pass mark. It reads the paper's text from tests/fixtures/, copied unchanged with `cp ../shared/references/composite-cascode-opamp-97db-21uw.txt tests/fixtures/`.

`paperpad couplings` sums the capacitors between each named pair of nets in the extracted netlist of the last sign-off and fails on a missing file, a garbled value or a net that the netlist lacks. `make couplings` runs it for both kits after sign-off in CI. The SG13G2 router keeps n1 and n2 off the tracks beside inp, inn, ibias and out and keeps out off those beside ibias and the mirror gate nets d1 and nb (paperpad/layout/sg13g2.py). On both kits the composites' inner nodes (xa, xb, ya, yb) lie on the buses away from the gate bars.

The input pair, the composite load and the stage-2 driver are each drawn as one common-centroid group with a dummy unit at each row end, whose gate, source and drain are tied to the group's tap ring, and the layout tags every diffusion, gate and unit cell with its device's name (GDS property 1). `paperpad check-rings` (make check-rings, run by CI after the layout) reads the GDS with klayout.db and fails, naming the group, where a matched group lacks a closed ring of tap with contacts, where the ring is not joined to the group's rail (vss for a substrate ring, vdd for an n-well ring), or where the centroids of a pair lie one finger pitch or more apart. The layout report gives the floorplans, the arrangement of each group and the check's output. `make floorplans` draws the PNG pictures of that report from the last layout with `klayout -zz`.

On SG13G2, `paperpad layout` draws the transistors with the kit's PCells in `klayout -zz`. The kit's PCell library writes some of its modules to files of fixed names in the temporary folder while it loads, so each KLayout run of the project gets a temporary folder of its own (TMPDIR), made before KLayout starts and removed after it. `make layout-race` starts eight SG13G2 layouts at once, three times, each in its own build folder, and fails unless all 24 write their device library. It is not part of CI.

The generated files (IC tables, plots, paper recompute, netlist, bench parameters) are committed with their generators. CI rebuilds the netlist, bench parameters and paper recompute and fails when they differ. GDS, extraction and run folders stay under build/ and are never committed.

## 4. Layout of the repository

The table lists the folders.

| Folder | Contents |
|---|---|
| paperpad/ | the Python package, one module a step |
| designs/ | design intent of each kit |
| kits/ | IC tables and summaries of each kit, generated |
| cells/ | op-amp netlists, generated |
| benches/ | ngspice testbenches in the sign-off deck form |
| signoff/ | sign-off configurations, locked limits, the pending list |
| doc/ | design review table, characterisation and first-cut reports, plots |
| tests/ | pytest tests, own cases, planted faults |
