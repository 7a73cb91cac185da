Design review
=============

The plan was reviewed before any layout was drawn, and a second review of the plan added one case. Each finding below names the case that failed, the fix taken into the design, and the test or run that covers it. Where the part it concerns is not built yet, the row of signoff/pending that stands for it is named instead.

First review
------------

+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| # | failing case                              | severity | fix                                         | covered by                                    |
+===+===========================================+==========+=============================================+===============================================+
| 1 | The trigger of ev_clamp_rc_dh was too     | high     | Trigger tau of at least 25 ns at the hv     | pending: evrac:spec:pulse_*, evrac:spec:edge_*|
|   | slow for a 10 ns edge, so the clamp drew  |          | capacitor's low-voltage value, a skewed     | and plan:cell:ev_clamp_rc_dh                  |
|   | about 1 mA against 10 mA.                 |          | first stage, ion read as the peak in the    |                                               |
|   |                                           |          | first 30 ns, and a second bench with a 1 ns |                                               |
|   |                                           |          | edge.                                       |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 2 | Planted faults named checks that cannot   | high     | A cut trigger is caught by lvs and the      | pending: plan:fault:rc_node_cut and           |
|   | fire: a cut trigger leaves the clamp on,  |          | typical leak row, a moved rail by lvs and   | plan:fault:rail_to_vdd                        |
|   | so its pulse row passes, and abutment     |          | lef. No pulse row is a catch.               |                                               |
|   | never sees a rail moved to VDD.           |          |                                             |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 3 | Without a power-up, the feedback clamp    | high     | VDD ramps over 10 us, the switch closes at  | pending: evrac:spec:tlu_* and plan:bench:tlu  |
|   | starts latched, so the latch result       |          | 30 us, the current is read at 50 us, and a  |                                               |
|   | followed the start, not the stimulus.     |          | run with Inom above 1 uA fails.             |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 4 | A 6-site guard could not meet the 5 um    | high     | The rule is on device diffusion, instance   | pending: plan:check:spacing,                  |
|   | rule, a flat Activ check measures nothing |          | by instance, in every direction; the guard  | plan:cell:ev_guard_dh                         |
|   | and one site cannot close a ring.         |          | is 11 sites; too narrow a ring is refused.  |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 5 | The no-latch row could never fail for the | medium   | A planted feedback NMOS in the RC clamp     | pending: plan:fault:rc_with_feedback          |
|   | RC clamps in the kit's models.            |          | must fail the tlu row; the ggn clamp runs   |                                               |
|   |                                           |          | through the bench as a study only.          |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 6 | The latch grid started above the feedback | medium   | Grid from 1.5 V to 1 kV in each polarity,   | pending: plan:bench:tlu, plan:doc:tlu         |
|   | clamp's latch level.                      |          | with bisection in make tlu.                 |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| 7 | The latch bench drove the cells far       | medium   | 1 nF of on-chip decoupling on VDD, and the  | pending: plan:bench:tlu                       |
|   | outside the models' range.                |          | peak VDD of each run is reported.           |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+

Second review
-------------

+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+
| # | failing case                              | severity | fix                                         | covered by                                    |
+===+===========================================+==========+=============================================+===============================================+
| 1 | The fingers of ev_clamp_ggn_dh have       | high     | The mos primitive takes drain_gate_space    | tests/test_pcells.py for the options;     |
|   | silicided drains with no ballast, so the  |          | and drain_salblock, which block silicide    | pending: plan:cell:ev_clamp_ggn_dh and        |
|   | first finger to snap back holds VDD below |          | between gate and drain contact. Every ggn   | plan:view:models                              |
|   | the trigger of the rest and takes the     |          | finger must use them, and the macromodel    |                                               |
|   | whole discharge.                          |          | must hold the ballast and at least two      |                                               |
|   |                                           |          | unequal fingers.                            |                                               |
+---+-------------------------------------------+----------+---------------------------------------------+-----------------------------------------------+

The case of the second review was not simulated. The kit's models hold no snapback and the ESD macromodel is not written yet, so no run can show it before the ggn clamp and its model exist.
