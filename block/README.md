# Test block

evrac_block is a small logic design routed with every central Evrac cell, so that the cells are shown to place, connect to the power grid and pass DRC and LVS in a real block. The logic holds a 32-bit and a 16-bit LFSR, a 24-bit counter and an 8-bit signature register (src/evrac_block.v), constrained to a 10 ns clock (constraint.sdc). `make block` runs OpenROAD-flow-scripts on config.mk for the ihp-sg13g2 platform into build/block/, with NUM_CORES from nproc and OR_SEED = 1, and copies 6_final.odb and 6_final.gds to build/block/, where signoff's routed check reads them.

| file | holds |
|---|---|
| src/evrac_block.v | the logic |
| constraint.sdc | the clock and the input and output delays |
| config.mk | the flow's settings, with ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_GDS and ADDITIONAL_SITES = ev_dh_site |
| place_clamps.tcl | the clamp groups, run as the flow's TAPCELL_TCL |

## Floorplan

The die is 345.6 by 190 um and the core 305.28 by 143.64 um, which holds 38 rows of CoreSite. `initialize_floorplan -additional_sites ev_dh_site` adds 19 double-height rows, one on every second CoreSite row, each starting on a VSS rail and alternating R0 and MX.

## Clamp groups

Global placement knows nothing of the 5 um rule, so the clamp groups are not left to it. place_clamps.tcl places them fixed after `cut_rows` and before global placement, as tap insertion does. A group is ev_guard_dh, ev_clamp_rc_dh and ev_guard_dh (202 sites) on one double-height row. The double-height rows above and below hold ev_tap_dh and ev_decap_dh across the same width and one site past each end (three taps and 24 decaps), so no logic lands within 5 um of the clamp. Groups stand on double-height rows 3 and 11, starting 20.16 um into the core and repeating every 151.2 um, which is twice the pitch of the TopMetal1 stripes. Every group thus sits alike under the stripes, and the stripes' via stacks stay clear of the clamp's two Metal2 jumpers. The block holds four groups.

## Results

From `make block` on 2026-12-19, with NUM_CORES = 8:

| figure | value |
|---|---|
| logic cells after synthesis | 383 |
| Evrac cells | 4 ev_clamp_rc_dh, 8 ev_guard_dh, 192 ev_decap_dh, 24 ev_tap_dh |
| worst setup slack, typical corner | 6.78 ns at 10 ns |
| nearest logic to a clamp, by the spacing rule | 6.315 um (sg13g2_xnor2_1 beyond a guard) |
| flow wall time | 82 s |

## Checks

signoff's routed check runs DRC and LVS on the block, and evrac/spacing.py checks the spacing rule on build/block/6_final.gds in `make block`. tests/test_block.py moves one group two row pairs up, onto logic, and expects the spacing rule to fail. The flow's fill step uses sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells carry device diffusion, which the spacing rule counts. The flow's own `make lvs` fails as installed, so the block's LVS is signoff's.
