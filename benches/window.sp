* window: clamp turn-on at the slowest rise of each RC clamp's detection window, 2.5 V behind 50 ohm

* VDD ramps from 0 to vdd in 10 us and the edge comes at 20 us, as in the pulse bench; each clamp
* meets the slowest rise at which the datasheet's window study found its ion row's current
.param edge=20u width=200n
.param rise_ev_clamp_rc_dh=30n rise_ev_clamp_rc_dh_x2=300n rise_ev_clamp_fb_dh=100n
.csparam edge={edge}
.csparam width={width}
.csparam rise_ev_clamp_rc_dh={rise_ev_clamp_rc_dh}
.csparam rise_ev_clamp_rc_dh_x2={rise_ev_clamp_rc_dh_x2}
.csparam rise_ev_clamp_fb_dh={rise_ev_clamp_fb_dh}

Vev_clamp_rc_dh esd_ev_clamp_rc_dh 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise_ev_clamp_rc_dh} 2.5 {edge+rise_ev_clamp_rc_dh+width} 2.5 {edge+2*rise_ev_clamp_rc_dh+width} {vdd})
Rev_clamp_rc_dh esd_ev_clamp_rc_dh source_ev_clamp_rc_dh 50
Vsense_ev_clamp_rc_dh source_ev_clamp_rc_dh vdd_ev_clamp_rc_dh 0
Xev_clamp_rc_dh vdd_ev_clamp_rc_dh 0 ev_clamp_rc_dh

Vev_clamp_rc_dh_x2 esd_ev_clamp_rc_dh_x2 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise_ev_clamp_rc_dh_x2} 2.5 {edge+rise_ev_clamp_rc_dh_x2+width} 2.5 {edge+2*rise_ev_clamp_rc_dh_x2+width} {vdd})
Rev_clamp_rc_dh_x2 esd_ev_clamp_rc_dh_x2 source_ev_clamp_rc_dh_x2 50
Vsense_ev_clamp_rc_dh_x2 source_ev_clamp_rc_dh_x2 vdd_ev_clamp_rc_dh_x2 0
Xev_clamp_rc_dh_x2 vdd_ev_clamp_rc_dh_x2 0 ev_clamp_rc_dh_x2

Vev_clamp_fb_dh esd_ev_clamp_fb_dh 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise_ev_clamp_fb_dh} 2.5 {edge+rise_ev_clamp_fb_dh+width} 2.5 {edge+2*rise_ev_clamp_fb_dh+width} {vdd})
Rev_clamp_fb_dh esd_ev_clamp_fb_dh source_ev_clamp_fb_dh 50
Vsense_ev_clamp_fb_dh source_ev_clamp_fb_dh vdd_ev_clamp_fb_dh 0
Xev_clamp_fb_dh vdd_ev_clamp_fb_dh 0 ev_clamp_fb_dh

* the run ends 1 us after the edge, past the end of the slowest pulse of the window study
.tran 0.1n 21u 0 1n

* the peak is read over the whole pulse, from the edge to the end of its fall, because at a slow
* rise the source is still low when the pulse bench's first 30 ns end
.control
run
foreach cell ev_clamp_rc_dh ev_clamp_rc_dh_x2 ev_clamp_fb_dh
  let drawn = abs(i(Vsense_$cell))
  meas tran {$cell}_before_a max drawn from=15u to=20u
  let before = {$cell}_before_a
  if before > 1e-6
    echo $cell draws over 1 uA before the edge: no figure
  else
    let rise = const.rise_{$cell}
    let stop = const.edge + 2*rise + const.width
    meas tran {$cell}_window_a max i(Vsense_$cell) from=20u to=$&stop
    let window_ion_ma = {$cell}_window_a*1e3
    let rise_ns = rise*1e9
    echo {$cell}_window_ion_ma = $&window_ion_ma
    echo {$cell}_window_rise_ns = $&rise_ns
  end
end
* without quit, batch mode runs the transient a second time
quit
.endc
.end
