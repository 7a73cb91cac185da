Design review
=============

The findings below come from the design review of the plan, made before any layout was drawn, and from a second reading of the plan that added one case. Each finding below names the case that failed, the fix taken into the design, and the test or run that covers it. Where the part it concerns is not built yet, the row of signoff/pending that stands for it is named instead.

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
     - Spec rows pulse_rc and edge_rc of ev_clamp_rc_dh at both corners, in signoff run signoff/evrac.toml of 2026-12-19: 14.7 and 17.7 mA under the 10 ns edge, 15.5 and 18.4 mA under the 1 ns edge, against 10 mA. The trigger's hand time constant is 28.9 ns (doc/hand_checks.rst). The x2 and feedback clamps are pending: evrac:spec:pulse_rc_x2, evrac:spec:pulse_fb*, evrac:spec:edge_rc_x2 and evrac:spec:edge_fb
   * - 2
     - Planted faults named checks that cannot fire. A cut trigger leaves the clamp on, so its pulse row passes, and abutment never sees a rail moved to VDD.
     - high
     - A cut trigger is caught by lvs and the typical leak row, a moved rail by lvs and lef. No pulse row is a catch.
     - Fault entries rc_node_cut_lvs and rc_node_cut_leak, both caught in signoff run signoff/evrac.toml --only faults of 2026-12-19: lvs found rc split from the resistor's end, and leak_rc_typ read 2.7e7 nA against 5 nA. No pulse row is a catch. The moved rail is planted by tests/faults/rail_to_vdd.patch, and in the same run rail_to_vdd_lvs was caught by lvs of ev_guard_dh (VDD and VSS shorted through the substrate) and rail_to_vdd_lef by lef of ev_guard_dh (a VSS pin off its net's Metal1)
   * - 3
     - Without a power-up the feedback clamp starts latched, so the latch result followed the start and not the stimulus.
     - high
     - VDD ramps over 10 us, the switch closes at 30 us and the current is read at 50 us. A run with Inom above 1 uA fails.
     - pending: evrac:spec:tlu_* and plan:bench:tlu
   * - 4
     - A 6-site guard could not meet the 5 um rule, a flat Activ check measures nothing, and one site cannot hold a closed ring.
     - high
     - The rule is on device diffusion, instance by instance and in every direction. The guard is 11 sites, and too narrow a ring is refused.
     - evrac/spacing.py on the placement lists of tests/cases/spacing, run by tests/test_spacing.py: sg13g2_inv_1 at 4.99 and 5.01 um from ev_clamp_rc_dh sideways, diagonally in the row pair above and below, and straight above and below, the first of each pair reported and the second not; guards of 8, 9, 10 and 11 sites at 4.95, 5.43, 5.91 and 6.39 um, only the first reported; a guard ring with and without a gap; nearer cells on either side in both orders, the nearer one named. tests/conftest.py refuses ev_guard_dh at 1 and at 4 sites, below its least of 5, where the ptap1 rings' openings first meet the kit's Act.e area. Fault guard_ring_gap was caught by make spacing in signoff run signoff/evrac.toml --only faults of 2026-12-19. In the routed test block, block/place_clamps.tcl fills the row pairs above and below each clamp group with ev_tap_dh and ev_decap_dh, evrac/spacing.py passes on its GDS in make block, and tests/test_block.py moves one group onto logic and sees the rule fail
   * - 5
     - The no-latch row could never fail for the RC clamps in the kit's models.
     - medium
     - A planted feedback NMOS in the RC clamp must fail the tlu row. The ggn clamp runs through the bench as a study only.
     - pending: plan:fault:rc_with_feedback
   * - 6
     - The latch grid started above the feedback clamp's latch level.
     - medium
     - The grid runs from 1.5 V to 1 kV in each polarity, with bisection in make tlu.
     - pending: plan:bench:tlu and plan:doc:tlu
   * - 7
     - The latch bench drove the cells far outside the models' range.
     - medium
     - VDD carries 1 nF of on-chip decoupling, and the peak VDD of each run is reported.
     - pending: plan:bench:tlu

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
     - tests/test_pcells.py for the primitive's options; pending: plan:cell:ev_clamp_ggn_dh and plan:view:models

The case of the second review was not simulated. The kit's models hold no snapback and the ESD macromodel is not written yet, so no run can show it before the ggn clamp and its model exist.
