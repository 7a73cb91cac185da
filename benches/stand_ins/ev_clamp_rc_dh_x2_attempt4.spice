* x2 attempt 4: as attempt 2, with 200 um2 of hv capacitor from VDD to the clamp gate
.subckt ev_clamp_rc_dh_x2 VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=304u
XC1 VSS rc VSS VSS sg13_hv_nmos w=32u l=4u ng=16 m=1
XMp1 gate rc VDD VDD sg13_lv_pmos w=33.44u l=0.13u ng=16 m=1
XMn1 gate rc VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XCb gate VDD gate VSS sg13_hv_nmos w=40u l=5u ng=8 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=124.8u l=0.13u ng=48 m=1
.ends ev_clamp_rc_dh_x2
