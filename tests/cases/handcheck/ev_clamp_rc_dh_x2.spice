* ev_clamp_rc_dh_x2, stand-in in the form of signoff extract, from cells/ev_clamp_rc_dh_x2.spice
.subckt ev_clamp_rc_dh_x2 VDD VSS
X0 VDD r1 VSS rppd w=0.5u l=76u
X1 r1 r2 VSS rppd w=0.5u l=76u
X2 r2 r3 VSS rppd w=0.5u l=76u
X3 r3 r4 VSS rppd w=0.5u l=76u
X4 r4 r5 VSS rppd w=0.5u l=76u
X5 r5 r6 VSS rppd w=0.5u l=76u
X6 r6 r7 VSS rppd w=0.5u l=76u
X7 r7 rc VSS rppd w=0.5u l=76u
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
X20 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X21 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X22 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X23 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X24 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X25 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X26 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X27 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X28 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X29 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X30 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X31 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X32 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X33 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X34 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X35 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X36 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X37 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X38 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X39 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u
X40 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X41 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X42 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X43 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X44 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X45 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X46 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X47 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X48 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X49 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X50 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X51 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X52 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X53 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X54 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X55 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X56 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X57 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X58 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X59 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X60 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X61 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X62 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X63 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X64 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X65 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X66 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X67 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X68 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X69 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X70 gate rc VDD VDD sg13_lv_pmos w=2.09u l=0.13u
X71 VDD rc gate VDD sg13_lv_pmos w=2.09u l=0.13u
X72 gate rc VSS VSS sg13_lv_nmos w=0.3u l=4u
X73 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X74 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X75 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X76 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X77 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X78 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X79 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X80 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X81 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X82 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X83 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X84 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X85 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X86 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X87 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X88 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X89 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X90 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X91 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X92 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X93 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X94 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X95 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X96 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X97 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X98 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X99 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X100 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X101 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X102 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X103 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X104 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X105 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X106 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X107 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X108 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X109 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X110 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X111 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X112 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X113 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X114 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X115 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X116 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X117 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X118 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
X119 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X120 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u
.ends ev_clamp_rc_dh_x2
