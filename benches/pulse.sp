* pulse: clamp turn-on under a 2.5 V, 10 ns edge behind 50 ohm, from a powered supply

* VDD ramps from 0 to vdd in 10 us and the edge comes at 20 us, so each clamp meets it from its
* powered off state; a bistable clamp started at its DC operating point sits half on
.param edge=20u rise=10n width=200n

Vev_clamp_rc_dh esd_ev_clamp_rc_dh 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Rev_clamp_rc_dh esd_ev_clamp_rc_dh source_ev_clamp_rc_dh 50
Vsense_ev_clamp_rc_dh source_ev_clamp_rc_dh vdd_ev_clamp_rc_dh 0
Xev_clamp_rc_dh vdd_ev_clamp_rc_dh 0 ev_clamp_rc_dh

Vev_clamp_rc_dh_x2 esd_ev_clamp_rc_dh_x2 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Rev_clamp_rc_dh_x2 esd_ev_clamp_rc_dh_x2 source_ev_clamp_rc_dh_x2 50
Vsense_ev_clamp_rc_dh_x2 source_ev_clamp_rc_dh_x2 vdd_ev_clamp_rc_dh_x2 0
Xev_clamp_rc_dh_x2 vdd_ev_clamp_rc_dh_x2 0 ev_clamp_rc_dh_x2

Vev_clamp_fb_dh esd_ev_clamp_fb_dh 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Rev_clamp_fb_dh esd_ev_clamp_fb_dh source_ev_clamp_fb_dh 50
Vsense_ev_clamp_fb_dh source_ev_clamp_fb_dh vdd_ev_clamp_fb_dh 0
Xev_clamp_fb_dh vdd_ev_clamp_fb_dh 0 ev_clamp_fb_dh

Vev_clamp_ggn_dh esd_ev_clamp_ggn_dh 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Rev_clamp_ggn_dh esd_ev_clamp_ggn_dh source_ev_clamp_ggn_dh 50
Vsense_ev_clamp_ggn_dh source_ev_clamp_ggn_dh vdd_ev_clamp_ggn_dh 0
Xev_clamp_ggn_dh vdd_ev_clamp_ggn_dh 0 ev_clamp_ggn_dh

* the run goes on to 24 us, past the x2's timer at every corner, so that its release is seen;
* every other figure is read in the 400 ns after the edge
.tran 0.1n 24u 0 1n

* a cell drawing over 1 uA in the last 5 us before the edge gets no figure; hold counts every
* interval above 5 mA, so a clamp that toggles is not credited with the gaps, and
* crossings.py counts the passes through 5 mA from the current written out, and reads the peak VDD
* after the last fall through 5 mA, the release
.control
run
foreach cell ev_clamp_rc_dh ev_clamp_rc_dh_x2 ev_clamp_fb_dh ev_clamp_ggn_dh
  let drawn = abs(i(Vsense_$cell))
  meas tran {$cell}_before_a max drawn from=15u to=20u
  let before = {$cell}_before_a
  if before > 1e-6
    echo $cell draws over 1 uA before the edge: no figure
  else
    meas tran {$cell}_ion_a max i(Vsense_$cell) from=20u to=20.03u
    meas tran {$cell}_vpk_v max v(vdd_$cell) from=20u to=20.4u
    let above = i(Vsense_$cell) gt 5e-3
    meas tran {$cell}_hold_s integ above from=20u to=20.4u
    let ion_ma = {$cell}_ion_a*1e3
    let hold_ns = {$cell}_hold_s*1e9
    echo {$cell}_ion_ma = $&ion_ma
    echo {$cell}_hold_ns = $&hold_ns
    let written = i(Vsense_$cell) * (time ge 20u)
    wrdata {$cell}.current written
    wrdata {$cell}.vdd v(vdd_$cell)
  end
end
* without quit, batch mode runs the transient a second time
quit
.endc
.end
