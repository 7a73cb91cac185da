* ev_clamp_fb_dh: rc-triggered rail clamp with nmos and pmos feedback, nf = 24
.subckt ev_clamp_fb_dh VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=304u
XC1 VSS rc VSS VSS sg13_hv_nmos w=32u l=4u ng=16 m=1
XMp1 gate rc VDD VDD sg13_lv_pmos w=8.36u l=0.13u ng=4 m=1
XMn1 gate rc VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMfn rc gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMfp rc gate VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=62.4u l=0.13u ng=24 m=1
.ends ev_clamp_fb_dh
