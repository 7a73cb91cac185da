* ramp: peak supply current of each clamp on a 10 us power-on ramp to vdd

Vrc vdd_rc 0 pwl(0 0 10u {vdd})
Xrc vdd_rc 0 ev_clamp_rc_dh

Vx2 vdd_x2 0 pwl(0 0 10u {vdd})
Xx2 vdd_x2 0 ev_clamp_rc_dh_x2

Vfb vdd_fb 0 pwl(0 0 10u {vdd})
Xfb vdd_fb 0 ev_clamp_fb_dh

Vggn vdd_ggn 0 pwl(0 0 10u {vdd})
Xggn vdd_ggn 0 ev_clamp_ggn_dh

Vscr vdd_scr 0 pwl(0 0 10u {vdd})
Xscr vdd_scr 0 ev_scr_qn_dh

.tran 10n 20u
.meas tran irc min i(Vrc) from=0 to=20u
.meas tran ix2 min i(Vx2) from=0 to=20u
.meas tran ifb min i(Vfb) from=0 to=20u
.meas tran iggn min i(Vggn) from=0 to=20u
.meas tran iscr min i(Vscr) from=0 to=20u
.meas tran ev_clamp_rc_dh_ipk_ua param='-irc*1e6'
.meas tran ev_clamp_rc_dh_x2_ipk_ua param='-ix2*1e6'
.meas tran ev_clamp_fb_dh_ipk_ua param='-ifb*1e6'
.meas tran ev_clamp_ggn_dh_ipk_ua param='-iggn*1e6'
.meas tran ev_scr_qn_dh_ipk_ua param='-iscr*1e6'
.end
