# Evrac

Evrac is a library of double-height core cells for IHP SG13G2 that keep the core supply safe from electrostatic discharge and supply transients. Each cell spans two 3.78 um rows of sg13g2_stdcell, with VSS on both outer Metal1 rails and VDD on the shared middle rail, and is placed beside ordinary logic in a block whose pad ring is sg13g2_io. Every layout is drawn by the project's own PCells on klayout.db, from layer numbers and rule values that are read from the kit at run time.

## Cells

| cell | function | default | state |
|---|---|---|---|
| ev_tap_dh | well and substrate tie, dense ntap1 and ptap1 | 4 sites | drawn |
| ev_decap_dh | decoupling capacitor, sg13_lv_pmos gates in inversion | 8 sites | drawn |
| ev_clamp_rc_dh | RC-triggered rail clamp, rppd and thick-oxide trigger, one skewed inverter, sg13_lv_nmos clamp | nf = 24, 180 sites | drawn |
| ev_guard_dh | guard-ring spacer between a clamp and logic, closed ptap1 rings on VSS and ntap1 rings on VDD | 11 sites, at least 5 | drawn |
| ev_clamp_rc_dh_x2 | RC-triggered rail clamp of twice the clamp width with a monostable trigger: twice the trigger of ev_clamp_rc_dh, a feedback sg13_lv_nmos from rc in series with a release sg13_lv_nmos, and a timer of rppd and thick-oxide capacitor driven by an inverter of the clamp gate, which opens the feedback after the on-time that doc/datasheet.rst gives and, through its weak 0.3 by 20 um pmos, arms it again only once the clamp gate is off | nf = 48, 727 sites | drawn |
| ev_clamp_fb_dh | ev_clamp_rc_dh with a feedback sg13_lv_nmos from rc to VSS and a feedback sg13_hv_pmos from VDD to rc, both gated by the clamp gate, which hold the clamp on after an edge | nf = 24, 218 sites | drawn |
| ev_clamp_ggn_dh | grounded-gate rail clamp, sg13_lv_nmos fingers whose gates are tied to VSS through rppd, with silicide-blocked drain ballast on every finger and no trigger circuit | nf = 24, 125 sites | drawn |
| ev_scr_qn_dh | SCR with an inserted NPN: P+ anode in NWell, N+ cathode, and an inserted N+ joined to the anode, parted from the cathode by a dummy lv nmos gate tied to VSS, the inserted N+ widened by 1.2 um so that the cell is latch-free by its macromodel; the SCR is parasitic and LVS sees only the dummy gate | 24 sites, at least 7 | drawn |

Every cell has two ports, VDD and VSS, and sits on the site ev_dh_site (0.48 by 7.56 um, CLASS CORE, SYMMETRY X Y). Each clamp's trigger node and clamp gate carry the labels `rc` and `gate` in the top cell, so benches probe them as `v(xdut.rc)` and `v(xdut.gate)`, ev_clamp_rc_dh_x2 also labels its timer node `arm`, and ev_clamp_ggn_dh, which has no trigger, carries `gate` only. Its drains hold 3.0 um of SalBlock between gate and contact (the mos primitive's drain_gate_space of 3.4 um with drain_salblock), so that every finger carries its own ballast resistance. Its fingers are 2.2 um wide, against 2.6 um in the RC clamps, because the SalBlock must clear the rail's tap strip and pushes the gate bar out. ev_guard_dh holds four closed rings, each contacted and joined to its rail on Metal1: a ptap1 ring around the substrate of each half, and an ntap1 ring on each side of the VDD rail's tap strip in the NWell band. That strip runs edge to edge, so a single ring around the band would merge with it and could no longer be checked as a closed loop. doc/datasheet.rst lists the clamps' figures, and the eleven trigger stand-ins that were tried for ev_clamp_rc_dh_x2, the last of them drawn, each through the pulse, edge, ramp, leak and tlu benches. The template figures are measured from the kit's own cells and listed in doc/template.rst. Planned parts and every figure not yet met stand in signoff/pending.

## Liberty

lib/evrac_typ_1p20V_25C.lib, lib/evrac_slow_1p08V_125C.lib and lib/evrac_fast_1p32V_m40C.lib describe ev_tap_dh, ev_decap_dh, ev_guard_dh, ev_clamp_rc_dh, ev_clamp_rc_dh_x2, ev_clamp_fb_dh, ev_clamp_ggn_dh and ev_scr_qn_dh at the three signed-off corners, each at its own corner's supply as nom_voltage. lib/evrac_fast_1p32V_125C.lib gives them at ff, 1.32 V and 125 C, where they leak most, for power analysis only; that corner is no signoff corner, because its leakage alone would fail the 1 uA ramp rows and the powered-start benches' 1 uA refusal (design review, finding 20). Each cell has its area, the pg_pins VDD (primary_power) and VSS (primary_ground) with their voltage_map, and its leakage in pW as cell_leakage_power and one leakage_power group. evrac/characterise.py measures the leakage on the netlists that `signoff extract` writes, with the leak bench's stimulus. VDD ramps to the supply over 100 us and the current is read at 1 ms, because a clamp's DC operating point is not trusted, and that of ev_clamp_fb_dh is the latch's middle state. Every cell is dont_use and dont_touch, so synthesis never picks one and resizing never changes one, and ev_decap_dh is marked is_decap_cell as the kit marks sg13g2_decap_4. The cells have no signal pins and so no timing arcs.

## Benches

signoff runs every bench at the two locked corners, typ_1p20V_25C and slow_1p08V_125C, and at the project's fast corner fast_1p32V_m40C (ff, 1.32 V, -40 C, the best-case resistor and wiring, named as the kit names its fast standard-cell library), on the netlists that `signoff extract` writes, one ngspice thread a run. A locked row with its own corner list is judged at those corners only.

| bench | stimulus | figures for each clamp |
|---|---|---|
| leak | VDD ramped to 1.2 V over 100 us, current read at 1 ms | CELL_na, sg13g2_decap_8_na for the kit's decap, and io_clamp_na for the kit's sg13g2_IOPadVdd |
| ramp | VDD from 0 to 1.2 V in 10 us | CELL_ipk_ua |
| cap | VDD at the corner's supply with 1 V of AC at 1 MHz on ev_decap_dh and on the kit's sg13g2_decap_8, each on a supply of its own | ev_decap_dh_ff and sg13g2_decap_8_ff, the capacitance between the rails |
| pulse | VDD ramped from 0 to vdd over 10 us, then at 20 us a source from vdd to 2.5 V behind 50 ohm, 10 ns rise, 200 ns wide; the run ends at 24 us | CELL_ion_ma in the first 30 ns after the edge, CELL_hold_ns above 5 mA, CELL_vpk_v and CELL_crossings, all in the 400 ns after the edge; CELL_on_ns above 5 mA and CELL_run_crossings, from the edge to the end of the run, CELL_end_ua, the mean current over the run's last microsecond, and CELL_release_v, the peak VDD after the last fall through 5 mA |
| edge | as pulse, 1 ns rise, the run ending at 20.4 us | CELL_ion_ma, CELL_hold_ns, CELL_vpk_v, CELL_crossings |
| window | as pulse, with each RC clamp at the slowest rise of its detection window (30 ns for ev_clamp_rc_dh, 100 ns for ev_clamp_fb_dh, 300 ns for ev_clamp_rc_dh_x2); the run ends at 21 us | CELL_window_ion_ma, the peak current from the edge to the end of the pulse's fall, and CELL_window_rise_ns |
| tlu | 200 pF charged to each of 22 levels from -1 kV to 1 kV, switched onto VDD through 5 ohm and 1.3 uH at 30 us, the supply current read as its mean from 45 to 50 us; a run that drew over 1 uA more than the cell's own leakage before the switch, or whose two halves of that window differ in their means by over 1 mA, is refused | CELL_latched, CELL_pos_v, CELL_neg_v, CELL_vddpk_v |
| tlu_hot | the tlu grid on ev_clamp_rc_dh_x2 alone, run by the row tlu_rc_x2_hot at the fast corner's models, resistor and wiring with 1.32 V and 125 C | ev_clamp_rc_dh_x2_latched and the others of tlu |
| scr_hold | ev_scr_qn_dh only: its SCR macromodel, with the share, anode, Rwell and series path counted from build/gds/ev_scr_qn_dh.gds, beside the extracted cell, driven by a DC current from 10 uA to 3 A and back at the corner's temperature | ev_scr_qn_dh_least_v, the least on-branch voltage; the row scr_least_on_branch, at least 1.32 V, is the one row that rests on a macromodel |

The pulse and edge decks start from a powered supply, because the DC operating point of ev_clamp_fb_dh is the latch's middle state. A clamp that draws more than 1 uA in the last 5 us before the edge gets no figure, and its row fails. Each deck writes the current of every clamp from the edge on, and benches/crossings.py counts how often it passes 5 mA, either way, in the 400 ns after the edge. From the pulse deck, which also writes each clamp's VDD, it adds the time above 5 mA to the end of the run, each pass placed on a straight line between the samples either side, the passes through 5 mA from the edge to the end, the mean current over the run's last microsecond, 3.8 us after the pulse, and the peak VDD from the last fall through 5 mA to the end, or a line saying that the clamp never lets go. Before its grid the tlu bench holds each cell at the corner's supply after the leak bench's 100 us ramp, and admits that current, the cell's own leakage, before the switch with 1 uA more; a cell whose own leakage exceeds 10 uA gets no figure, since it is not off at all. This lets the x2 run at ff, 1.32 V and 125 C, where it draws 1.78 uA held at 1.32 V (the leakage-worst table of doc/datasheet.rst, make corners at 95a58c1), and leaves the latch criterion as it was. The tlu bench reads the supply current as a meter reads it, as its mean over the last 5 us, because with R = 0 the ring of a cell that damps little still runs at 50 us. Where the current crosses its own mean upward at least three times over at least half of that window, the mean is taken from the first to the last of those crossings, so that it holds whole periods of the ring, and the window is split into its halves at the crossing nearest its middle. Each deck writes the supply current from the last sample before 45 us as supply_late.txt, and the bench writes its reading as supply_mean.txt beside the run's log and deletes the wave. The tlu bench merges the parallel fingers that `signoff extract` writes as devices of their own into one instance with m set to their count and their mean drain and source areas and perimeters, and writes that netlist as cells_merged.spice beside signoff's cells.spice. In single runs at tt, 5 ohm and one thread on 2026-12-20, a run took 2.3 to 3.1 s merged against 8.7 to 28.2 s as extracted.

## Set-up

On a fresh machine with the kit under `$PDK_ROOT`, two commands build and test the library:

    make cells
    make test

`make cells` writes every cell's GDS to build/gds/ and the LEF of the library to build/lef/evrac.lef. `make test` routes the test block with `make block`, runs pytest, then `signoff run signoff/evrac.toml`. When the python3 on `PATH` lacks klayout, pytest or matplotlib, make creates a virtual environment in build/venv from it, installs requirements.txt there and puts build/venv/bin first on `PATH`, so every Python command of the project, signoff's bench commands included, runs in that interpreter. A failed install stops make with its reason.

The project needs these tools on `PATH`:

| tool | use |
|---|---|
| Python 3.11 or newer, with its venv module | the package, the bench commands and the tests |
| KLayout 0.30 | layout generation (`klayout -zz`), the kit's DRC deck |
| ngspice 45 | benches on the extracted netlists |
| Magic and Netgen | extraction and LVS, run by signoff |
| OpenROAD, Yosys and OpenROAD-flow-scripts | the routed test block |
| signoff | the sign-off of the library |

`signoff` is the project's sign-off. It runs the kit's DRC, abutment, LVS, extraction, LEF, originality and bench checks and compares the specification in signoff/evrac.limits.toml. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Commands

| command | does |
|---|---|
| `klayout -zz -r evrac/build.py -rd cell=ev_decap_dh -rd width_sites=8` | writes build/gds/ev_decap_dh.gds |
| `klayout -zz -r evrac/build.py -rd cell=ev_clamp_rc_dh -rd nf=24` | writes build/gds/ev_clamp_rc_dh.gds; nf sets the clamp fingers, split between both halves, as for ev_clamp_rc_dh_x2 and ev_clamp_fb_dh |
| `klayout -zz -r evrac/pcells.py -rd list=1` | prints every PCell of the library Evrac with its parameters and defaults |
| `evrac.place(layout, "ev_decap_dh", width_sites="8")` | builds the cell into a klayout.db layout and returns it |
| `evrac.place(layout, "ev_guard_dh", width_sites="11")` | builds a guard of 11 sites; below 5 sites the openings of the ptap1 rings fall under the kit's least enclosed Activ area (Act.e), and the width is refused |
| `python3 evrac/placement.py LIST OUT.gds` | builds a placement list (`cell x y orientation [name=value ...]`, orientation R0, MX, MY or R180) into a layout |
| `python3 evrac/spacing.py LAYOUT.gds [TOP]` | the spacing rule below, on a placed layout |
| `make spacing` | builds tests/cases/spacing/clamp_group.place and runs the spacing rule on it |
| `make block` | routes the test block of block/ with OpenROAD-flow-scripts ($FLOW_HOME, /opt/orfs/flow by default) into build/block/ and runs the spacing rule on its GDS (block/README.md) |
| `make lef` | copies the built LEF to lef/evrac.lef, the committed view |
| `make lib` | runs `signoff extract` and evrac/characterise.py into build/lib/, and copies both libraries to lib/, the committed views |
| `make template` | measures sg13g2_stdcell and writes doc/template.rst |
| `make tlu` | the transient-latchup study (`python3 -m evrac.tlu`) at every signoff corner: every drawn clamp and the SCR, ev_clamp_ggn_dh and ev_scr_qn_dh a second time with their macromodels of models/ beside them, ev_scr_qn_dh a third time with its model's series path left out, and the planted fault rc_with_feedback at R = 0, 5, 10, 20 and 30 ohm and both polarities, with four bisection steps below each lowest latching level, into doc/tlu.rst and doc/tlu_waves.png; its runs are spread over `nproc` workers, one ngspice thread each |
| `make handcheck` | after `make tlu`: runs every subject of evrac/handcheck/ (`python3 -m evrac.handcheck`), which compares the decap's capacitance and the RC clamp's rppd resistance, trigger time constant and leakage with hand figures, the x2's timer, arm's fall with the clamp gate high, against its drawn rppd and capacitor and its peak current against its clamp width and the kit's drain current at the measured gate voltage and VDD, the x2's leakage with twice the single clamp's, the feedback pair's sizing at ss and the feedback clamp's latched current with hand figures, the typical library's leakage with the leak bench, the latchup ring's frequency and dip with hand figures, one point of the study with signoff's tlu bench, one latched point on merged and unmerged fingers, the verdict by the mean supply current against the verdict by the read at 50 us at every grid point of signoff's tlu run of ev_clamp_rc_dh and ev_clamp_fb_dh, the lowest latching levels of the planted fault and of ev_clamp_fb_dh at a 1 ns step, the ggn macromodel's ballast resistance against the drawn SalBlock squares and its holding current and on-resistance against hand calculations, and the SCR macromodel's well and substrate resistances and its series path against the drawn layout and its holding current against a hand estimate, into doc/hand_checks.rst |
| `make macromodel` | the macromodel studies: for ev_clamp_ggn_dh the TLP-like sweep of benches/tlp.sp as drawn and with silicided drains in a copy of the model, the ballast case of its two unequal finger groups and the least SalBlock length that makes it; for ev_scr_qn_dh the scr_hold sweeps of the plain SCR and of each share of the inserted NPN against the tlu supply, the map of layouts of the cell, the inserted N+, the cathode's and the anode's widths and the SalBlock varied apart, to the least on-branch voltage at 25, 125 and -40 C and the anode voltage at 0.5 and 1.3 A, with the drawn point, and two drawn cells side by side under one pulse; every assumed parameter of both halved and doubled, the SCR's share through 1 - share; into doc/macromodel.rst, doc/macromodel_tlp.png, doc/macromodel_scr.png and doc/macromodel_scr_map.png |
| `python3 benches/scr_hold.py [MODEL]` | the scr_hold bench alone: a DC current forced into the anode from 10 uA to 3 A and back at 25 C, for the plain SCR and each listed share, with each holding voltage and current |
| `python3 benches/tlp.py [MODEL SUBCKT]` | the TLP-like bench alone: 100 ns current pulses with a 10 ns rise into a macromodel, by default ev_clamp_ggn_dh_npn, and its trigger voltage, holding voltage and current and on-resistance |
| `make corners` | runs the spec benches at every signoff corner, reruns the pulse deck with the waveforms written out, the window deck at rises of 1 to 300 ns, the kit's pad clamp through the pulse, edge and ramp benches' sources, the x2's trigger stand-ins of benches/stand_ins through the pulse, edge, window, ramp, leak, tlu and tlu_hot benches, the x2's release after a pulse, a 1 us ramp and tlu discharges at every crossing of tt, ss and ff, 1.08 to 1.32 V and -40 to 125 C, behind 50 ohm and on a stiff supply, and the ESD sizing study, every clamp and the kit's pad clamp under 100 ns current pulses from 10 mA to 1.3 A with its current at 2 V and the cells that hold 1.3 A, and writes doc/datasheet.rst (`python3 -m evrac.datasheet`) with its pulse, window and sizing plots |
| `python3 -m evrac.tlu.bench` | the tlu bench that signoff runs at each corner: the grid at R = 5 ohm for every top cell of `$SIGNOFF_NETLIST`, ports taken by name, each run in its own folder under `$SIGNOFF_DIR`; a run that stops with a time step too small is repeated at 2.5 ns and then 1 ns |
| `make deps` | makes build/venv from requirements.txt when the python3 on `PATH` lacks a package, and checks that klayout and signoff are on `PATH` |
| `make drc`, `make lvs`, `make pex` | `signoff run --only drc`, `--only lvs` and `signoff extract` |

build.py and place() name a cell at its default parameters by the library's name, and a cell at other parameters by that name followed by each parameter that differs, as the kit names its widths (sg13g2_decap_4, sg13g2_decap_8): the width in sites (ev_guard_dh_20) and nf with its name (ev_clamp_ggn_dh_nf48). build.py writes the GDS under the same name. The same parameters give the same cell in one layout, and place() refuses a name that another cell of the layout already holds. No name holds a '$'. evrac/spacing.py reads a placed cell's library name back from such a name.

A wrong cell name, an unknown parameter, a value that is not a number, a value below its minimum, a width that is no whole number of sites or a finger count nf that is below 1 or not whole stops build.py and place() with a one-line error that names the parameter and the allowed range, and no file is written.

## Primitives

| PCell | parameters |
|---|---|
| mos | type (nmos, pmos), flavour (lv, hv), w, l, nf, source_contacts, drain_contacts, gate_contact (bottom, top, both, none), gate_strap (bar, left, right, none), drain_gate_space, drain_salblock |
| ntap1, ptap1 | length, width, rows, pitch |
| contact_array | cut (Cont, Via1 to Via4), rows, columns, or width and height to fill |
| via_array | as contact_array, from Via1 |
| rppd | w, l, segments, space |
| dummy_gate | l, w, gate_contact (left, right): one lv nmos gate along x across w of N+ Activ, with contacted N+ below and above it and the gate contacted at the given end |
| guard_ring | kind (ptap1, ntap1), width and height of the outer Activ, ring_width; a size whose opening is narrower than Act.b or smaller than Act.e is refused |

Parameters are strings, as in the kit's PCells ("0.13u", "24"). drain_gate_space and drain_salblock give each drain finger a silicide-blocked ballast between gate and contact. With gate_strap left or right, the gate bar carries no contacts, so source and drain metal can cross it to the rails, and the gates are contacted in a poly column beside the outer diffusion. An rppd is drawn as straight bodies, each l long under SalBlock, stacked at a pitch of w + space and joined in series by Metal1 at alternate ends. Magic extracts each body with its SalBlock length, heads excluded, and LVS merges the bodies into one resistor whose length is segments times l.

## Spacing rule

evrac/spacing.py holds the project's own layout rule around the clamps. It reads a placed layout and works instance by instance on the top cell's instances, because a flat Activ layer merges the rail taps of neighbours. Device diffusion is N+ Activ outside NWell and P+ Activ inside NWell, as the kit marks them with pSD and NWell, so taps, the rail tap strips among them, are left out.

| check | rule |
|---|---|
| spacing | the device diffusion of every clamp (ev_clamp_*, ev_scr_*) lies at least 5 um, in every direction, from the device diffusion of every cell that is not an Evrac cell; kit fill cells (sg13g2_fill_*) are left out |
| guard | an ev_guard_dh stands between a clamp and every such cell in each row that they share |
| ring | every ring in an ev_guard_dh is one Activ loop with one opening inside |

Each violation is printed on one line with both instances, as cell, lower-left corner and orientation, and the distance. The last lines give the nearest clamp-to-cell pair and the counts. The command exits with 1 on any violation and with 2 on a missing or unreadable layout, an unknown top cell or a layout with more than one top cell and none named. Cells are recognised by name, and instances below the top cell's children are not seen.

With ev_clamp_rc_dh on the right, a guard and sg13g2_inv_1 abutting on the left, the distance is 0.79 um inside the clamp, the guard's width and 0.32 um inside the inverter. The placement lists in tests/cases/spacing hold these cases, and tests/test_spacing.py checks that evrac/spacing.py reports the same figures.

| guard | distance | rule |
|---|---|---|
| 8 sites | 4.95 um | fails |
| 9 sites | 5.43 um | met |
| 10 sites | 5.91 um | met |
| 11 sites, the default | 6.39 um | met |

The default leaves 1.39 um for kit cells whose diffusion lies nearer their edge than the inverter's. A cell in the row above or below a clamp shares no row with it, so only the 5 um distance applies there.

## Test

`make test` is the test command, and `.ci/run` runs it on a clean clone after installing what it uses. The CI log prints the wall time of each step. The cases of the project's own code are in tests/, its inputs in tests/cases and files taken from elsewhere in tests/fixtures. tests/faults holds planted faults, patches that signoff applies to a copy of the project through the `[[fault]]` entries of signoff/evrac.toml. Each must fail the check that its entry names.

| fault | patch | caught by |
|---|---|---|
| rc_node_cut | removes the Metal2 jumper from the rppd to the trigger node rc, in the code that draws the three RC clamps | lvs of ev_clamp_rc_dh; the typical leak row |
| rail_to_vdd | labels the template's top rail VDD over its ptap1 strip | lvs of ev_guard_dh; lef of ev_guard_dh, pins |
| rc_with_feedback | adds a feedback sg13_lv_nmos (1 by 0.13 um) from rc to VSS, gated by gate, to ev_clamp_rc_dh in layout and schematic | the tlu row of ev_clamp_rc_dh, tlu_rc |
| x2_release_shorted | runs the drain of the release nmos of ev_clamp_rc_dh_x2 up to the VSS rail, so its feedback nmos pulls rc straight to VSS whatever the timer does, in layout and schematic | the tlu row of ev_clamp_rc_dh_x2, tlu_rc_x2 |
| fb_trigger_cut | leaves the trigger capacitor out of ev_clamp_fb_dh in layout and schematic | the window row of ev_clamp_fb_dh, window_fb; under the 10 ns edge the wiring capacitance of rc and the feedback still turn the clamp on, so the pulse row passes |
| dummy_gate_to_anode | runs the dummy gate's Metal1 column of ev_scr_qn_dh up to the VDD rail instead of down to VSS, in layout only | lvs of ev_scr_qn_dh; the typical leak row of ev_scr_qn_dh, leak_scr_qn_typ |
| scr_inserted_narrowed | draws ev_scr_qn_dh with its inserted N+ no wider than the dummy gate's own Activ, the first release's layout | the SCR's least on-branch row, scr_least_on_branch, on the macromodel counted from the built GDS |
| guard_ring_gap | stops one leg of every guard_ring halfway | `make spacing`, which reports the open ring |

The times below are from two runs of `.ci/run` on clean clones, each with an empty HOME and held to two cores with `taskset`, on 2026-12-21, while other jobs ran on the machine's remaining cores: commit a2d4877, before the SCR's redraw, and commit 540bc56, with the redrawn SCR, its scr_hold row and its planted fault. The signoff run holds the tlu bench, whose command prints its own time at each corner, and the faults check, which runs the tlu row again on the planted feedback fault, the pulse row on the cut feedback trigger and the scr_hold row on the narrowed inserted N+. signoff runs its checks side by side, so the times of its checks overlap. Both runs ended in SIGNOFF PASS.

| step | a2d4877 | 540bc56 |
|---|---|---|
| install | 21 s | 22 s |
| make cells | 26 s | 25 s |
| make block, with the spacing rule on its GDS | 213 s | 286 s |
| pytest | 156 s | 185 s |
| signoff run, with signoff extract and the Liberty characterisation before it | 1392 s | 1370 s |
| of which the spec check | 648 s | 613 s |
| of which the tlu bench, 66 runs at each corner, all corners at once | 105, 109 and 73 s | 71, 74 and 122 s |
| of which the faults check | 732 s | 725 s |
| whole run | 1809 s | 1889 s |

## Folders

| folder | holds |
|---|---|
| evrac/ | the package: tech.py, stdcell.py, template.py, primitives/, cells/, pcells.py, build.py, lef.py, spice.py, rst.py, characterise.py, record.py (the run that a report names: commit, uncommitted state, date, signoff's version), handcheck/, datasheet/, tlu/, macromodel/, placement.py, spacing.py; cells and primitives import no study, and no module imports another inside a function |
| evrac/tlu/ | the transient-latchup bench and study: bench.py (the deck, the latch criterion and the grid that signoff runs), netlist.py (top cells, ports and the merge of parallel fingers), study.py (every design at five resistances with bisection, the planted fault and the macromodel netlists), report.py (doc/tlu.rst and its plot), and `__main__.py`, the study's command |
| evrac/macromodel/ | the ESD macromodel studies: ggn.py (the grounded-gate NPN with its TLP sweeps and ballast case), scr.py (the SCR with its scr_hold sweeps, the share table against the tlu supply and the verdict at 1.32 V), scr_map.py (the map of the SCR's layouts and the drawn point), scr_gds.py (the SCR's drawn figures counted from the layers of a built GDS, which must equal ev_scr_qn_dh.drawn()), scr_bench.py (signoff's scr_hold command, the sweep of the model counted from the GDS beside the extracted cell at the corner's temperature), scr_parallel.py (two SCR models side by side under one pulse), common.py (model parameters, copies and element values that both use), report.py (doc/macromodel.rst), and `__main__.py`, the command |
| evrac/datasheet/ | doc/datasheet.rst: figures.py (the figures of signoff's runs, the limits and the schematics' devices), waves.py (the pulse deck again with its waveforms, the on-state at the peak and the unpowered study), attempts.py (the x2's trigger stand-ins through signoff's benches), release.py (the x2's release at every crossing), window.py (the window study), pad.py (the kit's pad clamp under the pulse, edge and ramp sources), sizing.py (the ESD sizing study under current pulses), report.py (the text), and `__main__.py`, the command of `make corners` |
| evrac/handcheck/ | the hand checks by subject: decap.py (capacitance), trigger.py (rppd and time constant), leakage.py (leakage of the clamps and the x2, and Liberty), feedback.py (the feedback pair's sizing and the latched current), latchup.py (ring, study, merged fingers and the 1 ns step), macromodel.py (the ggn macromodel's ballast, holding current and on-resistance, the SCR model's resistances, series path and holding current), each with CELLS, run, sections and ratios, and common.py beneath them |
| cells/ | schematics (CELL.spice, written apart from the layout) and Verilog (CELL.v) |
| lef/ | lef/evrac.lef, generated from the drawn layouts by evrac/lef.py |
| lib/ | the Liberty libraries evrac_typ_1p20V_25C.lib, evrac_slow_1p08V_125C.lib, evrac_fast_1p32V_m40C.lib and the leakage-worst evrac_fast_1p32V_125C.lib, generated by evrac/characterise.py |
| models/ | ev_clamp_ggn_dh_npn.lib, the lateral NPN macromodel of ev_clamp_ggn_dh with its avalanche source, drain ballast and body resistance, and ev_scr_qn_dh_scr.lib, the two-transistor SCR of ev_scr_qn_dh with and without its inserted NPN, with the series path of its drawn contacts, Activ and Metal1 and the temperature coefficients of its resistors and transistors, for studies only (doc/macromodel.rst) |
| benches/ | ngspice decks run by signoff; tlp.sp and tlp.py, the TLP-like bench of the macromodel study; scr_hold.sp and scr_hold.py, the SCR's holding sweep; io_clamp.py, which runs the kit's pad clamp after each leak run; crossings.py, which counts the passes of each clamp's current through 5 mA after each pulse and edge run; stand_ins/, the trigger stand-ins tried for ev_clamp_rc_dh_x2; signoff's tlu and scr_hold benches are commands, evrac/tlu/bench.py and evrac/macromodel/scr_bench.py |
| signoff/ | evrac.toml, the locked evrac.limits.toml, pending |
| doc/ | template.rst, design_review.rst, hand_checks.rst, datasheet.rst, tlu.rst and macromodel.rst, with their plots |
| block/ | the routed test block: RTL, SDC, the flow's config.mk and the clamp placement script |
| tests/ | pytest, each file named after the module or bench that it tests, tlu_cases.py, macromodel_cases.py and datasheet_cases.py with the stand-ins and figures that several of them share, cases/spacing with the placement lists of the spacing rule, cases/tlu with the stand-ins of a release shorter and longer than the supply's ring (design review, finding 16), and faults/ with the planted faults |
