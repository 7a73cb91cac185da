* ev_clamp_rc_dh: rc-triggered rail clamp, nf = 24
.subckt ev_clamp_rc_dh VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=304u
XC1 VSS rc VSS VSS sg13_hv_nmos w=30u l=4u ng=15 m=1
XMp1 n1 rc VDD VDD sg13_lv_pmos w=4.18u l=0.13u ng=2 m=1
XMn1 n1 rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMp2 n2 n1 VDD VDD sg13_lv_pmos w=2.09u l=0.13u ng=1 m=1
XMn2 n2 n1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMp3 gate n2 VDD VDD sg13_lv_pmos w=4.18u l=0.13u ng=2 m=1
XMn3 gate n2 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=62.4u l=0.13u ng=24 m=1
.ends ev_clamp_rc_dh
