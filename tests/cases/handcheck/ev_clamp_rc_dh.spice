* ev_clamp_rc_dh, extracted by Magic
.subckt ev_clamp_rc_dh VDD VSS
X0 VSS gate VDD VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0
X1 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=89.6952p ps=0.51815m w=2u l=4u pre_layout=0
X2 VDD gate VSS VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0
X4 net_8_23_1_91 VDD VSS rppd l=76u w=0.5u
X5 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=4u pre_layout=0
X8 n2 n1 VSS VSS sg13_lv_nmos ad=0.612p pd=4.28u as=0.612p ps=4.28u w=1.8u l=0.13u pre_layout=0
X19 net_8_23_0_55 net_84_66_1_23 VSS rppd l=76u w=0.5u
X25 net_8_23_1_91 net_84_66_1_23 VSS rppd l=76u w=0.5u
X31 net_8_23_0_55 rc VSS rppd l=76u w=0.5u
Cw10 VDD rc 9.63636e-15
.ends ev_clamp_rc_dh
