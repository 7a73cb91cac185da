# Test block

evrac_block is a small logic design routed with every row cell of the Evrac library, so that the cells are shown to place, connect to the power grid and pass DRC and LVS in a real block. The logic holds a 32-bit and a 16-bit LFSR, a 24-bit counter and an 8-bit signature register (src/evrac_block.v), constrained to a 10 ns clock (constraint.sdc). `make block` runs OpenROAD-flow-scripts on config.mk for the ihp-sg13g2 platform into build/block/, with NUM_CORES from nproc and OR_SEED = 1, and copies 6_final.odb and 6_final.gds to build/block/, where signoff's routed check reads them.

| file | holds |
|---|---|
| src/evrac_block.v | the logic |
| constraint.sdc | the clock and the input and output delays |
| config.mk | the flow's settings, with ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_GDS and ADDITIONAL_SITES = ev_dh_site |
| place_clamps.tcl | the clamp groups, run as the flow's TAPCELL_TCL |

## Floorplan

The die is 432 by 190 um and the core 391.68 by 143.64 um, which holds 38 rows of CoreSite; it was widened from 345.6 um when ev_clamp_rc_dh_x2 gained its timer and grew to 687 sites. `initialize_floorplan -additional_sites ev_dh_site` adds 19 double-height rows, one on every second CoreSite row, each starting on a VSS rail and alternating R0 and MX.

## Clamp groups

Global placement knows nothing of the 5 um rule, so the clamp groups are not left to it. place_clamps.tcl places them fixed after `cut_rows` and before global placement, as tap insertion does. A group is ev_guard_dh, a clamp and ev_guard_dh on one double-height row. The double-height rows above and below hold ev_tap_dh and ev_decap_dh across the same width, from one site before the left guard to at least one site past the right guard, so no logic lands within 5 um of the clamp. The run is rounded up to whole taps, with a tap at each end and a third in the middle where the count of sites needs it.

Each clamp row names its clamp master, and the width of a group is taken from that master in the LEF.

| double-height row | clamp | clamp width | groups | tap and decap run |
|---|---|---|---|---|
| 3 | ev_clamp_rc_dh | 180 sites (86.4 um) | 2 | 204 sites, 3 taps and 24 decaps |
| 6 | ev_scr_qn_dh | 24 sites (11.52 um) | 2 | 48 sites, 2 taps and 5 decaps |
| 9 | ev_clamp_fb_dh | 218 sites (104.64 um) | 2 | 244 sites, 3 taps and 29 decaps |
| 12 | ev_clamp_ggn_dh | 125 sites (60 um) | 2 | 152 sites, 2 taps and 18 decaps |
| 15 | ev_clamp_rc_dh_x2 | 372 sites (178.56 um) | 1 | 396 sites, 3 taps and 48 decaps |

The first group of a row starts 20.16 um into the core, and further groups follow at the smallest multiple of 75.6 um that clears the run and is a whole number of sites, so that every group of a master sits alike under the TopMetal1 stripes. One pitch of 75.6 um is 157.5 sites, so the groups of ev_clamp_ggn_dh, whose run of 152 sites would fit one pitch, stand two pitches (151.2 um) apart. The stripes of the platform's power grid are 2.2 um wide, VSS centred 13.6 um into the core and VDD 37.8 um on, and each one drops a via stack onto every rail it crosses, with pads on Metal2 to Metal5 up to 0.31 um either side of the rail's centre line. A clamp's own shapes on Metal2 and above that come within 0.81 um of a rail's centre line (the clamps' Metal2 jumpers) must stay 0.5 um clear of every stripe. Where they would not, the group moves by whole sites to the nearest clear position within one stripe pitch.

The script stops the flow with one of these errors instead of dropping a group:

| error | cause |
|---|---|
| FLW-0901 | the master is not in the LEF |
| FLW-0902 | the floorplan has no ev_dh_site rows |
| FLW-0903 | a clamp row is not 1 to 17, so it lacks a row on one side |
| FLW-0905 | a double-height row starts on no VSS rail |
| FLW-0906 | two clamp rows are less than 3 apart and share a neighbouring row |
| FLW-0907 | the clamp is not whole sites wide |
| FLW-0908 | the group does not fit the core, which allows a clamp of at most 792 sites (380.16 um) |
| FLW-0909 | no position keeps the clamp's upper shapes clear of the stripes |
| FLW-0910 | the list of clamp rows is not pairs of row and master |
| FLW-0911 | the master is not a clamp (ev_clamp_* or ev_scr_*), which evrac/spacing.py would not check |

## Results

From `make block` on 2026-12-20 with ev_clamp_ggn_dh and ev_scr_qn_dh added, NUM_CORES = 6 beside a CI run on the other two cores:

| figure | value |
|---|---|
| logic cells after synthesis | 383 |
| Evrac cells | 2 ev_clamp_rc_dh, 2 ev_scr_qn_dh, 2 ev_clamp_fb_dh, 2 ev_clamp_ggn_dh, 1 ev_clamp_rc_dh_x2, 18 ev_guard_dh, 400 ev_decap_dh, 46 ev_tap_dh |
| worst setup slack, typical corner | 6.68 ns at 10 ns |
| detailed routing violations | 0 |
| nearest logic to a clamp, by the spacing rule | 6.76 um (sg13g2_buf_16 left of an ev_scr_qn_dh's guard, on the same double-height row) |
| flow wall time | 169 s by the flow's own step times, of which global and detailed routing 147 s |

## Checks

signoff's routed check runs DRC and LVS on the block, and evrac/spacing.py checks the spacing rule on build/block/6_final.gds in `make block`. tests/test_block.py checks that a clamp of each master is placed between two guards, with taps and decaps on both neighbouring rows and its device diffusion 5 um from logic, and that no via stack of the power grid comes within the Metal2 to Metal5 spacing (0.21 um) of a clamp's upper shapes. It moves the lowest group of each master onto logic, two row pairs up or down, six down for ev_clamp_ggn_dh, whose neighbouring row pairs hold clamp groups, and 12 sites right along its own row for ev_scr_qn_dh, whose lowest group has no logic on its left or in its column, and expects the spacing rule to fail. It also runs place_clamps.tcl on the block's floorplan with stand-in clamps, at and just past each limit of the table above. The flow's fill step uses sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells carry device diffusion, which the spacing rule counts. The flow's own `make lvs` fails as installed, so the block's LVS is signoff's.
