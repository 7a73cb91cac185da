* leak: supply current of each cell held at vdd after a 100 us ramp

Vtap vdd_tap 0 pwl(0 0 100u {vdd})
Xtap vdd_tap 0 ev_tap_dh

Vguard vdd_guard 0 pwl(0 0 100u {vdd})
Xguard vdd_guard 0 ev_guard_dh

Vdecap vdd_decap 0 pwl(0 0 100u {vdd})
Xdecap vdd_decap 0 ev_decap_dh

Vrc vdd_rc 0 pwl(0 0 100u {vdd})
Xrc vdd_rc 0 ev_clamp_rc_dh

Vx2 vdd_x2 0 pwl(0 0 100u {vdd})
Xx2 vdd_x2 0 ev_clamp_rc_dh_x2

Vfb vdd_fb 0 pwl(0 0 100u {vdd})
Xfb vdd_fb 0 ev_clamp_fb_dh

Vggn vdd_ggn 0 pwl(0 0 100u {vdd})
Xggn vdd_ggn 0 ev_clamp_ggn_dh

Vscr vdd_scr 0 pwl(0 0 100u {vdd})
Xscr vdd_scr 0 ev_scr_qn_dh

* the kit's decap beside ev_decap_dh
Vkit vdd_kit 0 pwl(0 0 100u {vdd})
Xkit vdd_kit 0 sg13g2_decap_8

.tran 1u 1m
.meas tran itap find i(Vtap) at=1m
.meas tran iguard find i(Vguard) at=1m
.meas tran idecap find i(Vdecap) at=1m
.meas tran irc find i(Vrc) at=1m
.meas tran ix2 find i(Vx2) at=1m
.meas tran ifb find i(Vfb) at=1m
.meas tran iggn find i(Vggn) at=1m
.meas tran iscr find i(Vscr) at=1m
.meas tran ikit find i(Vkit) at=1m
.meas tran ev_tap_dh_na param='-itap*1e9'
.meas tran ev_guard_dh_na param='-iguard*1e9'
.meas tran ev_decap_dh_na param='-idecap*1e9'
.meas tran ev_clamp_rc_dh_na param='-irc*1e9'
.meas tran ev_clamp_rc_dh_x2_na param='-ix2*1e9'
.meas tran ev_clamp_fb_dh_na param='-ifb*1e9'
.meas tran ev_clamp_ggn_dh_na param='-iggn*1e9'
.meas tran ev_scr_qn_dh_na param='-iscr*1e9'
.meas tran sg13g2_decap_8_na param='-ikit*1e9'
.end
