* edge: clamp turn-on under a 2.5 V, 1 ns edge behind 50 ohm, 200 ns wide

* the pulse rises from the corner's supply, as on a powered chip, so the clamp
* meets the edge from its off state
Vrc esd_rc 0 pulse({vdd} 2.5 0 1n 1n 200n)
Rrc esd_rc src_rc 50
Vsense_rc src_rc vdd_rc 0
Xrc vdd_rc 0 ev_clamp_rc_dh

.tran 20p 400n
.meas tran ev_clamp_rc_dh_ion_ma max par('i(Vsense_rc)*1e3') from=0 to=30n
.meas tran ev_clamp_rc_dh_vpk_v max v(vdd_rc)

* hold counts every interval above 5 mA, so a clamp that toggles is not credited
* with the gaps, and one that never reaches 5 mA holds for 0 ns
.control
run
let above = i(Vsense_rc) gt 5e-3
meas tran rc_hold integ above from=0 to=400n
let rc_hold_ns = rc_hold*1e9
echo ev_clamp_rc_dh_hold_ns = $&rc_hold_ns
* without quit, batch mode runs the transient a second time
quit
.endc
.end
