* x2 attempt 11: as attempt 10 with a timer inverter of a 0.3 by 20 um pmos against a 1.8 um nmos, which switches below the feedback nmos's threshold
.subckt ev_clamp_rc_dh_x2 VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=608u
XC1 VSS rc VSS VSS sg13_hv_nmos w=64u l=4u ng=32 m=1
XMp1 gate rc VDD VDD sg13_lv_pmos w=16.72u l=0.13u ng=8 m=1
XMn1 gate rc VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMfn rc gate fbs VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMrel fbs arm VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMpt drive gate VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=1
XMnt drive gate VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XRt drive arm VSS rppd w=0.5u l=608u
XCt VSS arm VSS VSS sg13_hv_nmos w=64u l=4u ng=32 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=124.8u l=0.13u ng=48 m=1
.ends ev_clamp_rc_dh_x2
