Design review
=============

The findings below come from the design review of the plan, made before any layout was drawn, from a second reading of the plan that added one case, from a review of the transient-latchup bench and the x2 and feedback clamps before either was built, from a review of the SCR and its macromodel before the SCR was drawn, from a stand-in of the x2's monostable trigger before it was drawn, from stand-ins of the SCR's macromodel with series resistance before that resistance was drawn into the model, from stand-ins of the detection window before its bench was written, and from stand-ins of the next corners before they were added. Each finding names the case that failed, the fix taken into the design, and the test or run that covers it. Where the part it concerns is not built yet, the row of signoff/pending that stands for it is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The trigger of ev_clamp_rc_dh was too slow for a 10 ns edge, so the clamp drew about 1 mA against 10 mA.
     - high
     - Trigger tau of at least 25 ns at the hv capacitor's low-voltage value, a skewed first stage, ion read as the peak in the first 30 ns, and a second bench with a 1 ns edge. The cell has one skewed inverter, because a chain of three oscillated behind the pulse bench's 50 ohm source (doc/datasheet.rst).
     - Spec rows pulse and edge of the three RC clamps at both corners, in signoff run signoff/evrac.toml --only spec of 2026-12-20, from a powered start. ev_clamp_rc_dh gives 14.7 and 17.7 mA under the 10 ns edge and 15.5 and 18.4 mA under the 1 ns edge against 10 mA, and ev_clamp_fb_dh 26.3 and 23.9 mA under both. The trigger's hand time constant is 28.9 ns (doc/hand_checks.rst). ev_clamp_rc_dh_x2 gives 18.4 and 21.7 mA and 18.5 and 21.8 mA against 20 mA, so its rows stay open at tt for the reason of finding 8: evrac:spec:pulse_rc_x2 and evrac:spec:edge_rc_x2
   * - 2
     - Planted faults named checks that cannot fire. A cut trigger leaves the clamp on, so its pulse row passes, and abutment never sees a rail moved to VDD.
     - high
     - A cut trigger is caught by lvs and the typical leak row, a moved rail by lvs and lef. No pulse row is a catch.
     - Fault entries rc_node_cut_lvs and rc_node_cut_leak, both caught in signoff run signoff/evrac.toml --only faults of 2026-12-19 and again in .ci/run at 707ec9e: lvs found rc split from the resistor's end, and leak_rc_typ read 2.7e7 nA against 5 nA. No pulse row is a catch. The moved rail is planted by tests/faults/rail_to_vdd.patch, and in the same run rail_to_vdd_lvs was caught by lvs of ev_guard_dh (VDD and VSS shorted through the substrate) and rail_to_vdd_lef by lef of ev_guard_dh (a VSS pin off its net's Metal1)
   * - 3
     - Without a power-up the feedback clamp starts latched, so the latch result followed the start and not the stimulus.
     - high
     - VDD ramps over 10 us, the switch closes at 30 us and the current is read at 50 us. A run with Inom above 1 uA fails.
     - The tlu bench (python3 -m evrac.tlu.bench) ramps VDD over 10 us, closes the switch at 30 us and reads at 50 us, and prints no figure for a cell with a run whose Inom exceeds 1 uA. In signoff run signoff/evrac.toml of 2026-12-19 every one of the 44 runs of ev_clamp_rc_dh started off, the largest |Inom| being 17.1 nA. In signoff run signoff/evrac.toml --only spec of 2026-12-20 the 44 runs of each of ev_clamp_rc_dh, ev_clamp_rc_dh_x2 and ev_clamp_fb_dh started off, the largest |Inom| being 17.1, 59.9 and 17.6 nA. tests/test_tlu_bench.py judges Inom of 0.5 uA and refuses 2 uA of either sense, runs resistor stand-ins of 1.1 and 1.3 Mohm either side of 1 uA through ngspice, and checks that the bench prints no figure for a stand-in that draws 12 uA. ev_clamp_fb_dh, whose start the finding is about, latched at 20 of 22 grid points at both corners in that run, each from a start under 1 uA. The bench also refuses a run whose supply current still swings by more than 1 mA from 49 to 50 us, because at R = 0 the ring of a cell that damps little runs on at 50 us and the read follows its phase: ev_clamp_ggn_dh counted as latched at +50 V and -10 V on the kit's models before. tests/test_tlu_bench.py runs a 1 pF stand-in that is refused at R = 0 and judged at 5 ohm, and in make tlu at commit 05218db 186 runs were refused so, all at R = 0
   * - 4
     - A 6-site guard could not meet the 5 um rule, a flat Activ check measures nothing, and one site cannot hold a closed ring.
     - high
     - The rule is on device diffusion, instance by instance and in every direction. The guard is 11 sites, and too narrow a ring is refused.
     - evrac/spacing.py on the placement lists of tests/cases/spacing, run by tests/test_spacing.py: sg13g2_inv_1 at 4.99 and 5.01 um from ev_clamp_rc_dh sideways, diagonally in the row pair above and below, and straight above and below, the first of each pair reported and the second not; guards of 8, 9, 10 and 11 sites at 4.95, 5.43, 5.91 and 6.39 um, only the first reported; a guard ring with and without a gap; nearer cells on either side in both orders, the nearer one named. tests/conftest.py refuses ev_guard_dh at 1 and at 4 sites, below its least of 5, where the ptap1 rings' openings first meet the kit's Act.e area. Fault guard_ring_gap was caught by make spacing in signoff run signoff/evrac.toml --only faults of 2026-12-19. In the routed test block, block/place_clamps.tcl fills the row pairs above and below each clamp group with ev_tap_dh and ev_decap_dh, evrac/spacing.py passes on its GDS in make block, and tests/test_block.py moves one group onto logic and sees the rule fail
   * - 5
     - The no-latch row could never fail for the RC clamps in the kit's models.
     - medium
     - A planted feedback NMOS in the RC clamp must fail the tlu row. The ggn clamp runs through the bench as a study only.
     - Fault entry rc_with_feedback (tests/faults/rc_with_feedback.patch, a 1 by 0.13 um feedback nmos from rc to VSS in layout and schematic) was caught by spec:tlu_rc in signoff run signoff/evrac.toml of 2026-12-19 and again in .ci/run at 707ec9e, with 20 of 22 grid points latched. doc/tlu.rst says that the RC clamps have no latching path in the kit's models, and gives the fault's rows beside the clean clamp's. The ggn clamp's study is pending: plan:cell:ev_clamp_ggn_dh and plan:view:models
   * - 6
     - The latch grid started above the feedback clamp's latch level.
     - medium
     - The grid runs from 1.5 V to 1 kV in each polarity, with bisection in make tlu.
     - The tlu bench's grid at both corners, and make tlu (doc/tlu.rst, with its run named there), which bisects four steps below each lowest latching level at five resistances. The planted fault latches at the grid's first negative level, -1.5 V, and bisection places its negative level between 0 and -1 V at every resistance. ev_clamp_fb_dh latches at the grid's +3 V and -1.5 V at both corners, and bisection places its levels between +2.5 and +4.125 V and between -0.094 and -0.94 V over the five resistances (doc/tlu.rst)
   * - 7
     - The latch bench drove the cells far outside the models' range.
     - medium
     - VDD carries 1 nF of on-chip decoupling, and the peak VDD of each run is reported.
     - The tlu deck puts 1 nF on VDD, and the bench prints ev_clamp_rc_dh_vddpk_v. In signoff run signoff/evrac.toml of 2026-12-19 the highest VDD over the grid was 12.52 V at tt and 14.15 V at ss, at 1 kV. doc/tlu.rst gives the highest and lowest VDD of every row, and doc/hand_checks.rst compares the ring's frequency and its first dip with hand figures

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The fingers of ev_clamp_ggn_dh have silicided drains with no ballast. The first finger to snap back holds VDD below the trigger voltage of the others and takes the whole discharge.
     - high
     - The mos primitive takes drain_gate_space and drain_salblock, which block silicide between the gate and the drain contact. Every finger of the ggn clamp must use them, and its macromodel must hold the ballast and at least two unequal fingers.
     - tests/test_pcells.py for the primitive's options. ev_clamp_ggn_dh draws 3.0 um of SalBlock on every drain (drain_gate_space 3.4 um), and models/ev_clamp_ggn_dh_npn.lib holds one finger whose avalanche voltage lies 0.2 V below that of the other 23, each finger with the ballast of its drawn SalBlock. In make macromodel of 2026-12-20 at commit 386fc32 (doc/macromodel.rst, section Ballast) the other fingers trigger when the first carries 26.7 mA, 0.90 of its failure current of 29.7 mA, and with the drains silicided in a copy of the model the first finger takes the whole 0.75 A of the sweep. The cell was first drawn with 2.2 um of SalBlock, with which the first finger reached 37.0 mA, 1.25 times its failure current, in the same study, and was redrawn. tests/test_macromodel_ggn.py holds both runs as cases

Review of the transient-latchup bench and the x2 and feedback clamps
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 8
     - One inverter cannot give the x2 its 20 mA from a powered start. VDD cannot fall below rc plus the pmos's drive, which caps the current from 2.5 V behind 50 ohm near 16 mA whatever the clamp width.
     - high
     - The benches keep the powered start. The x2 is drawn only after stand-ins show whether a stable trigger reaches 20 mA at both corners and both edges. After three recorded attempts that do not, the best stable design is drawn and its ion rows stay pending with the measured figures.
     - Six trigger stand-ins of the x2, kept in benches/stand_ins and run through signoff's pulse and edge benches on schematics by make corners on 2026-12-20, reached 15.75 to 18.45 mA at tt and 18.78 to 21.86 mA at ss, each crossing 5 mA twice (doc/datasheet.rst). The best, with twice the trigger and an inverter pmos eight times that of ev_clamp_rc_dh, is drawn. In signoff run signoff/evrac.toml --only spec of 2026-12-20 it gives 18.4 and 21.7 mA under the 10 ns edge and 18.5 and 21.8 mA under the 1 ns edge, so pulse_rc_x2 and edge_rc_x2 stay open at tt with these figures: evrac:spec:pulse_rc_x2 and evrac:spec:edge_rc_x2
   * - 9
     - The pulse and edge decks start from the DC operating point, which for the bistable feedback clamp is the latch's middle state, so a clamp with no trigger capacitor still turns on.
     - high
     - The pulse and edge decks ramp VDD from 0 over 10 us, apply the edge at 20 us and refuse a run that draws more than 1 uA before it. A planted fault cuts the feedback clamp's trigger capacitor and must fail its typical pulse row.
     - benches/pulse.sp and benches/edge.sp ramp VDD over 10 us and apply the edge at 20 us, and print no figure for a clamp that draws over 1 uA from 15 to 20 us. tests/test_benches.py runs stand-ins of 1.19 and 1.21 Mohm, each cell in turn refused beside the others. Rerun on ev_clamp_rc_dh in signoff run signoff/evrac.toml --only spec of 2026-12-20, its figures moved by under 0.5 % from the DC start of 2026-12-19 (14.72 against 14.7 mA and 17.67 against 17.7 mA under the 10 ns edge). Fault entry fb_trigger_cut (tests/faults/fb_trigger_cut.patch, the trigger capacitor left out of layout and schematic) is not caught by pulse_fb on the extracted layout. In .ci/run at 707ec9e the cut clamp gave 27.1 mA at tt and 23.9 mA at ss, because the 4.9 fF of wiring capacitance from rc to VSS holds rc behind VDD long enough to start the clamp, and the feedback then latches it. Without that capacitance the same netlist gives 0.06 mA. The fault stands open: evrac:faults:fb_trigger_cut
   * - 10
     - Only the clamp was sized, but the feedback devices decide two locked rows. A weak feedback nmos loses the latch at ss, and a minimum-length feedback pmos shunts the trigger resistor.
     - medium
     - The feedback nmos must sink at least ten times the rppd's pull-up current at ss with the worst-case resistor, and the feedback pmos's on-conductance must stay below a tenth of 1/R, both checked at ss before drawing.
     - doc/hand_checks.rst (make handcheck of 2026-12-20), section Feedback pair sizing, on the extracted ev_clamp_fb_dh: its 2 by 0.13 um feedback nmos sinks 2.9 times ten times the worst-case rppd's pull-up at ss and 3.3 times at tt, and its 0.3 by 15 um hv feedback pmos conducts 0.59 and 0.72 of a tenth of 1/R at ss and tt. tlu_fb is met with 20 of 22 grid points latched at both corners in signoff run signoff/evrac.toml --only spec of 2026-12-20
   * - 11
     - The time step decided the feedback clamp's lowest latching level. At +3 V and 5 ohm it latched with a maximum step of 5 ns or less and not with 10 ns.
     - medium
     - The tlu bench fixes its maximum step at 5 ns, and each clamp's lowest latching level is confirmed with a 1 ns step. Every ngspice run is set to one thread.
     - The tlu deck's .tran holds a maximum step of 5 ns and sets num_threads=1 in its control block, and signoff/evrac.toml sets it for every bench through [spice] init. tests/test_tlu_bench.py refuses a step above 5 ns. doc/hand_checks.rst runs the planted fault's grid again at a 1 ns step at both corners and finds the same lowest latching level of each polarity (make handcheck, with its run named there). The same section runs ev_clamp_fb_dh's grid again at 1 ns on signoff's netlist at both corners and finds +3 V and -1.5 V, as at 5 ns

The case of the second review rests on the macromodel. The kit's models hold no snapback, and the model's avalanche voltage, gains and PWell resistance are assumed, so doc/macromodel.rst gives how the first finger's current at the second trigger moves when each of them is halved and doubled.

Review of the SCR and its macromodel
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A with-and-without comparison cannot show a raised holding voltage. A lumped two-transistor SCR holds near V_EB + V_CE,sat, so the inserted NPN moves its holding current far more than its holding voltage, and a sweep that stops at 300 mA reads a breakdown voltage as a holding voltage.
     - high
     - scr_hold sweeps the inserted NPN's share of the cathode's electron current and reports the holding voltage and current of each share from a current-forced sweep to at least 3 A. doc/tlu.rst compares each holding current with what the tlu supply can deliver and says that the lumped model moves the holding current, not the holding voltage.
     - benches/scr_hold.py sweeps a DC current from 10 uA to 3 A and back. In make macromodel and make tlu at commit 8b32696 (doc/macromodel.rst, section Holding point against the share, and doc/tlu.rst, section ev_scr_qn_dh), the holding voltage rises by 15 % from the plain SCR to the largest share that latches by 3 A, between 0.9755 and 0.9756, while the holding current rises by a factor of 77. At the model's own share of 0.857 the SCR holds at 1.019 V and 213.6 mA, and the 1.2 V supply behind 1 ohm holds it at 179.7 mA, so the model latches in the transient-latchup study at R = 5 to 30 ohm
   * - 13
     - A voltage-forced DC sweep of the anode lands on whichever branch of the S-shaped characteristic the solver finds.
     - high
     - The anode is driven by a current sweep, and the holding voltage is the least voltage on the on-branch, given with its current.
     - benches/scr_hold.sp forces a current, never a voltage, and reads the holding point on the way back down from 3 A. tests/test_scr_hold.py reads a stand-in whose holding point is known, a sweep that never latches, which reads as no latch, and a garbled log, which is refused
   * - 14
     - The hand check of the plain SCR's holding voltage cannot catch a factor of 2, because the voltage moves about 5 % when both resistances are halved or doubled.
     - medium
     - The hand check compares the holding current with an estimate from the model's resistances and gains.
     - doc/hand_checks.rst (make handcheck at commit b346265), section Holding current of the SCR macromodel: the plain SCR's holding current from scr_hold against a hand solution of the model's own transistor equations, with a band of 0.97 to 1.03 that a factor of 2 in either resistance or either gain leaves. The section before it sets the model's NWell and substrate resistances against sheet resistance times the squares counted in the built GDS
   * - 15
     - No primitive could draw N+ in the substrate without a gate of its own, so a dummy gate over an existing diffusion had nothing to sit on.
     - high
     - dummy_gate draws one lv nmos gate of length l with contacted N+ on both sides and its gate contact on the given side. In the SCR one side is the cathode and the other the inserted N+.
     - evrac/primitives/dummy_gate.py and its cases in tests/test_pcells.py, one gate over N+ only, with no pSD, NWell, SalBlock or ThickGateOx. signoff's lvs of ev_scr_qn_dh matches the dummy gate to the schematic's sg13_lv_nmos with drain on VDD and gate, source and bulk on VSS, and the planted fault dummy_gate_to_anode, which runs the gate to VDD in layout only, fails that lvs and the typical leak row leak_scr_qn_typ in signoff run signoff/evrac.toml of 2026-12-20

Review of the x2's monostable trigger
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - A monostable x2 trigger latches again on its own release. With the feedback pair of ev_clamp_fb_dh and an ideal timer that resets gate and rc at 36 us, in the tlu bench at +3 V (tt), a reset held 100 ns leaves 48.3 mA at 50 us, and a reset held 3 us leaves 0.014 mA. The 48 mA that the clamp lets go of rings the supply's 1 uH against 1 nF, and VDD overshoots to 2.41 V, which fires the feedback again.
     - high
     - The trigger stays disarmed until the ring has decayed, or turns the clamp off more slowly than its detection window. The x2's timer inverter switches low, so a clamp gate that is partly on keeps arm low and the feedback open, and the clamp lets go gradually as rc recovers through the trigger resistor. The peak VDD after the release is reported, and a stand-in with a too-short release is kept as a test case that latches.
     - tests/test_tlu_bench.py runs the finding's stand-in through the tlu bench at tt, +3 V and 5 ohm: tests/cases/tlu/short_release.spice, reset held 100 ns, counts as latched, and long_release.spice, held 3 us, does not. Attempt 9 of the x2, whose timer inverter had a minimum pmos of 2.09 um, stayed half on after its release and swung by 8.2 mA from 49 to 50 us at +3 V in the tlu bench at tt, so 16 runs were refused; attempt 10, drawn, latched at no grid point at either corner (doc/datasheet.rst, section Trigger attempts for ev_clamp_rc_dh_x2, written by python3 -m evrac.datasheet at commit 3f789d8 after the spec run of make corners at commit 1eeb74d). In .ci/run at commit 3f789d8, tlu_rc_x2 reads 0 at both corners, release_rc_x2 reads 1.2 V at tt and 1.08 V at ss, the source's own level, because the clamp lets go after the 200 ns pulse, and the planted fault x2_release_shorted, which ties the release nmos's drain to VSS in layout and schematic, fails tlu_rc_x2.

Review of the SCR's series resistance
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - Series resistance does not lift the SCR's least on-branch voltage by its holding current times R, because the least point slides down the snapback. At the drawn share of 0.857, 0.5 ohm gives 1.100 V at 25 C and 1.030 V at 125 C, 1.41 ohm gives 1.218 and 1.139 V, and 3 ohm gives 1.313 V at 125 C while the anode at 1.3 A rises from 1.00 to 4.90 V. The drawn contacts give about 0.45 ohm at the kit's 17 ohm an Activ contact.
     - high
     - The model holds the series path of the drawn layout: contacts by count, salicided and SalBlock Activ by squares, and Metal1 to the rails, each with its temperature coefficient. The study maps the share and the series resistance, through layouts of the cell, to the least on-branch voltage at 25 and 125 C and to the anode voltage at 0.5 and 1.3 A, names the drawn point, and says plainly that no drawable point is both latch-free and clamps 1.3 A at or below the lv nmos's least drain breakdown.
     - benches/scr_hold.py runs at a set temperature, and tests/test_macromodel_scr.py fails where a drawn figure of the series path differs from ev_scr_qn_dh.drawn(). In make macromodel at commit 4a05c06 (doc/macromodel.rst, sections SCR circuit, SCR map of share and series resistance and SCR drawn point), the drawn path is 0.488 ohm, Ranode 0.143 and Rcathode 0.346 ohm, and the drawn cell's least on-branch voltage is 1.081 V at 25 C and 1.003 V at 125 C; at 27 C it lifts the least point from 1.019 to 1.079 V, by 0.060 V against 0.104 V of the bare model's holding current, 213.6 mA, times 0.488 ohm. Of the 13 drawable layouts of the map, 3, each with SalBlock on the cathode, are latch-free by the model, and they clamp 1.3 A at 3.62 to 5.52 V; no layout is both, and the drawn cell clamps best, at 1.53 V. The kit's documents give no breakdown of the lv gate oxide. doc/hand_checks.rst, section Series resistance of the SCR macromodel, compares the path with a count of contacts and squares in the built layout. In make tlu at commit d91516c (doc/tlu.rst, section ev_scr_qn_dh), the drawn cell with the model latches in 0 of its 10 rows at typ_1p20V_25C and in 7 of its 10 at slow_1p08V_125C, the lowest bisected level being -137.5 V at 30 ohm, and with its series path left out in 19 of its 20 rows, down to -18.75 V.
   * - 18
     - Halving and doubling the assumed share cannot run: doubled, 0.857 becomes 1.714, which the scr_hold bench refuses and which would give the NWell NPN a negative area. A check that cannot run fails.
     - medium
     - The share is varied through 1 - share, halved and doubled, to 0.929 and 0.714.
     - In make macromodel at commit 4a05c06 (doc/macromodel.rst, section SCR assumed parameters halved and doubled), 1 - share x 0.5 holds at 1.180 V (25 C) and 1.109 V (125 C) and 1 - share x 2 at 1.031 and 0.948 V, and the drawn point latches at 1.32 V in every row of the table: no change turns the verdict. tests/test_macromodel_scr_map.py refuses a factor that takes the share out of 0 to below 1.

Review of the detection window
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - A window study read in the pulse deck's first 30 ns sees nothing at slow rises. At a 100 ns rise the source is near 1.59 V when the 30 ns end, and the intact feedback clamp reads 0.005 mA there against 26.3 mA over the whole pulse. With the trigger capacitor left out, the feedback clamp's window falls from 100 ns to 3 ns (tt) and 10 ns (ss) on stand-ins, while a wire cut from rppd leaves the clamp on before any edge (7.48 mA at tt) and widens its window to 300 ns.
     - medium
     - The window's current is the peak from the edge to the end of the pulse's fall. The window bench holds each RC clamp at the slowest rise of its window, in the rows window_rc, window_rc_x2 and window_fb. The removed capacitor is caught by window_fb, and the cut wire stays with lvs and the leak row.
     - tests/test_benches.py runs the window deck on a stand-in whose switch closes 60 ns after the edge, which reads the full 16.7 mA, and on one that closes 5 ns after the pulse has fallen, which reads nothing. tests/test_datasheet_window.py refuses garbled logs. On the extracted cells in a scratch window study of 2026-12-20 (commit afd0cb0), the windows are 30 ns for ev_clamp_rc_dh, 100 ns for ev_clamp_fb_dh and at least 300 ns for ev_clamp_rc_dh_x2 at both corners. With fb_trigger_cut applied to a copy of that commit, ev_clamp_fb_dh gives 0.0016 mA (tt) and 0.0018 mA (ss) in the window bench against 26.3 and 23.9 mA intact, and its window falls to 10 ns at both corners. In the window study of make corners (spec run at commit 6fd7b76, datasheet written at commit fcb3e7d), the windows are the same, and the datasheet's section Detection window gives its table. In .ci/run on a clean clone of commit fcb3e7d, window_rc reads 12.99 mA (tt) and 16.07 mA (ss), window_rc_x2 30.19 and 28.62 mA, and window_fb 26.26 and 23.89 mA, and fb_trigger_cut fails window_fb with 0.0016 mA at tt.

Review of the corners
---------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - At ff, 1.32 V, 125 C the x2 draws 3.67 uA at 1.2 V and 4.07 uA at 1.32 V, the rc and feedback clamps 0.63 to 0.69 uA, so the locked ramp rows (1 uA, no corner list) fail by leakage alone and the powered-start benches refuse every x2 run for its current before the edge.
     - medium
     - Only the fast corner, ff at 1.32 V and -40 C with the best-case resistor and wiring, joins signoff, as the project corner fast_1p32V_m40C of signoff/evrac.toml. The leakage-worst corner, ff at 1.32 V and 125 C, is a characterisation corner: make lib writes lib/evrac_fast_1p32V_125C.lib, and the datasheet gives every cell's leakage there beside the kit's pad clamp and sg13g2_decap_8. The README says why it is no signoff corner.
     - In .ci/run on a clean clone of commit aebde83 (2026-12-21), signoff judged every locked row without a corner list at fast_1p32V_m40C as well and passed: spec 36 of 36, liberty 84 of 84 items against 56 with two corners, rebuilt 5 of 5 with the fast and the leakage-worst Liberty. The fast corner is the worst of the three for the x2's ramp row (0.409 uA against 1 uA), the pulse and edge rows of ev_clamp_rc_dh (12.44 and 13.23 mA against 10 mA) and its window row (10.70 mA against 10 mA). In the leakage-worst table of doc/datasheet.rst (python3 -m evrac.datasheet at commit 1d20a98) the x2 draws 1.615 uA at 1.2 V and 1.765 uA at 1.32 V, over the 1 uA of the ramp rows and of the benches' refusal, and ev_clamp_rc_dh and ev_clamp_fb_dh 0.627 to 0.694 uA; the x2 of that run has the monostable trigger drawn since the finding's stand-in. tests/test_spice.py refuses a project corner with the process nokit, without a supply, or with the name of a locked corner.


Review of the latch-free SCR
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - A planted fault that removes only the cathode's SalBlock from the latch-free layout of the first map (the inserted N+ widened by 0.5 um with 0.42 um of cathode ballast) cannot fail a tlu row. With the geometry kept, the least on-branch voltage stays 1.432 V (25 C), 1.357 V (125 C) and 1.469 V (-40 C), because the margin comes from the geometry that the ballast pushes. With the ballast length set to 0 the layout latches by the criterion, yet the 1.2 V supply behind 1 ohm cannot hold its branch, so 0 of 66 tlu runs latch, and the bare model latches in none of its rows at -40 C.
     - high
     - The project row scr_least_on_branch judges the criterion itself. The bench scr_hold counts the model's figures from the built GDS with evrac/macromodel/scr_gds.py, sweeps the model beside the extracted cell at the corner's temperature, and the least on-branch voltage must be at least 1.32 V at every signoff corner. The map varies the inserted N+, the cathode's width, the anode's width and the SalBlock apart. Its best latch-free layout has no SalBlock at all (the inserted N+ widened by 1.2 um), so the drawn cell has no cathode ballast that a fault could set to 0, and the planted fault scr_inserted_narrowed sets the widening of the inserted N+ to 0 instead, which takes away the geometry that holds the margin. The SCR's tlu rows stay a printed record, and doc/tlu.rst says why.
     - signoff sim of the scr_hold bench at commit 2438e8f reads 1.4942 V (typ_1p20V_25C), 1.4263 V (slow_1p08V_125C) and 1.5265 V (fast_1p32V_m40C). The same bench on a copy with scr_inserted_narrowed applied reads 1.0805, 1.0027 and 1.1222 V, below 1.32 V at all three corners. In .ci/run on a clean clone of commit 454428f (2026-12-21), scr_least_on_branch passed with 1.4263 to 1.5265 V over the three corners, the least at slow_1p08V_125C, scr_inserted_narrowed failed it with 1.0027 to 1.1222 V, and both dummy_gate_to_anode entries were still caught. tests/test_macromodel_scr_gds.py compares the count from a built GDS with ev_scr_qn_dh.drawn(), for the shipped layout and for three other drawn layouts, and moves it with edits of the layout; tests/test_macromodel_scr_bench.py runs the command on a built GDS.
   * - 22
     - More cells side by side do not share an SCR's current. Two latch-free cells 1 % apart in share, forced together with 1.3 A: one carries it all and the other 30 nA, after VDD peaks at 8.42 V, and at 0.65 A neither fires. The latch-free layout triggers near 8 V by its model.
     - high
     - doc/macromodel.rst and doc/datasheet.rst say plainly that the first SCR to fire carries the whole current, so that the cell alone clamps nothing within 2 V at any count, and give the drawn cell's trigger and its voltage at 0.5 and 1.3 A beside the first release's.
     - tests/test_macromodel_scr_parallel.py runs two models of the drawn cell, the second with its share 1 % lower, under one current pulse in both orders: at 1.3 A the lower share carries at least 99 % and the other under 1 %, and at 0.5 A neither fires and both sit above 7 V. The section SCR cells side by side of doc/macromodel.rst gives the run. On the first release's layout the same pair shares 1.3 A evenly, because both fire before the anode falls; that case stays in the same test file. The ESD sizing study of doc/datasheet.rst (python3 -m evrac.datasheet at commit c4cbea3) counts ev_scr_qn_dh as one cell carrying the whole current; its trigger lies at 7.61 V (tt), 7.69 V (ss) and 7.77 V (ff), above the 2 V ceiling, so its count is none at every corner. tests/test_datasheet_sizing.py holds a snapback cell whose trigger lies just below and just above 2 V.

Review of the ESD sizing study
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - A 5 V cut-off leaves the macromodel cells with no figure. The ggn clamp reads 6.53 V at 10 mA and 5.30 to 9.35 V at every level and corner; the SCR 7.08 V at 10 mA as drawn and 7.12 V redrawn, yet 1.53 and 3.62 V at 1.3 A.
     - high
     - The cut-off applies only to the cells on the kit's MOS models, which hold no breakdown: their first level past 5 V is given as beyond the models with its value, and the levels above it are not read. A macromodel cell is read at every level, with its trigger, the level before the first fall of more than 0.1 V to the next.
     - The sizing study of doc/datasheet.rst (python3 -m evrac.datasheet at commit c4cbea3) reads ev_clamp_ggn_dh at every level, 5.30 to 9.34 V over the three corners with its trigger at 6.51 V (tt, ff) and 6.02 V (ss), and ev_scr_qn_dh at every level, 1.60 V at 1.3 A at tt after its trigger at 7.61 V. tests/test_datasheet_sizing.py holds a level just inside and just past 5 V and a macromodel read at every level.
   * - 24
     - The pad clamp's own voltage at 1.3 A cannot serve as a ceiling. Without its antenna diode it reads 7.74 V (tt), 8.69 V (ss) and 6.85 V (ff) at 1.3 A, with its hv gate at 7.0 V, and it passes 5 V at 1 A (tt, ff) and at 0.5 A (ss), while ev_clamp_rc_dh already reads 5.23 V at 0.5 A, so nothing brackets that ceiling.
     - medium
     - The cells and the pad clamp are compared at equal voltage, the least lv drain breakdown of 2 V: the current at 2 V and that current per um2 of cell, with the pad clamp beside every figure.
     - In the sizing study of doc/datasheet.rst (python3 -m evrac.datasheet at commit c4cbea3), the pad clamp carries 128.9 mA (tt), 86.1 mA (ss) and 179.6 mA (ff) at 2 V, 8.9, 6.0 and 12.5 uA per um2, against 73.6, 52.7 and 97.6 mA, 112.6, 80.6 and 149.4 uA per um2 for ev_clamp_rc_dh, whose 18, 25 and 14 cells hold 1.3 A at or below 2 V. The pad passes 5 V at 1 A (tt, ff) and at 0.5 A (ss). tests/test_datasheet_sizing.py reads between the two bracketing levels in either order and holds a ceiling just below the first level and just above the last.

Review of the x2's release
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The x2 re-armed its feedback while its clamp gate still turned XMfn on, staying on at ff, 125 C.
     - high
     - A 0.3 by 20 um timer pmos against a 1.8 um nmos.
     - Rows crossings_rc_x2_run, end_rc_x2, tlu_rc_x2_hot; datasheet release study.
