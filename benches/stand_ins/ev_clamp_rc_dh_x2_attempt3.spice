* x2 attempt 3: inverter pmos eight times, nmos four times as long
.subckt ev_clamp_rc_dh_x2 VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=304u
XC1 VSS rc VSS VSS sg13_hv_nmos w=32u l=4u ng=16 m=1
XMp1 gate rc VDD VDD sg13_lv_pmos w=66.88u l=0.13u ng=32 m=1
XMn1 gate rc VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=124.8u l=0.13u ng=48 m=1
.ends ev_clamp_rc_dh_x2
