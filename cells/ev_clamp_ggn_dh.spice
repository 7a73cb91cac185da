* ev_clamp_ggn_dh: grounded-gate rail clamp with drain ballast, nf = 24
.subckt ev_clamp_ggn_dh VDD VSS
XR1 gate VSS VSS rppd w=0.5u l=20u
XMclamp VDD gate VSS VSS sg13_lv_nmos w=52.8u l=0.13u ng=24 m=1
.ends ev_clamp_ggn_dh
