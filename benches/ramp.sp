* ramp: peak supply current of each clamp on a 10 us power-on ramp to vdd

Vrc vdd_rc 0 pwl(0 0 10u {vdd})
Xrc vdd_rc 0 ev_clamp_rc_dh

.tran 10n 20u
.meas tran irc min i(Vrc) from=0 to=20u
.meas tran ev_clamp_rc_dh_ipk_ua param='-irc*1e6'
.end
