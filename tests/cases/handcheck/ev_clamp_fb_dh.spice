* ev_clamp_fb_dh, stand-in in the form of signoff extract, from cells/ev_clamp_fb_dh.spice
.subckt ev_clamp_fb_dh VDD VSS
X0 VDD r1 VSS rppd w=0.5u l=76u
X1 r1 r2 VSS rppd w=0.5u l=76u
X2 r2 r3 VSS rppd w=0.5u l=76u
X3 r3 rc VSS rppd w=0.5u l=76u
X4 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X5 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X6 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X7 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X8 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X9 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X10 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X11 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X12 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X13 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X14 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X15 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X16 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X17 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X18 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X19 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X20 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X21 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X22 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X23 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X24 gate rc VSS VSS sg13_lv_nmos w=0.3u l=1u
X25 rc gate VSS VSS sg13_lv_nmos w=2u l=0.13u
X26 VDD gate rc VDD sg13_hv_pmos w=0.3u l=15u
X27 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X28 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X29 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X30 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X31 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X32 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X33 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X34 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X35 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X36 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X37 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X38 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X39 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X40 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X41 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X42 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X43 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X44 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X45 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X46 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X47 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X48 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X49 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X50 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
.ends ev_clamp_fb_dh
