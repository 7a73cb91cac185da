* ev_scr_qn_dh: SCR with an inserted NPN, 24 sites; the SCR is parasitic and only the dummy gate is a device
.subckt ev_scr_qn_dh VDD VSS
XMdummy VDD VSS VSS VSS sg13_lv_nmos w=18.98u l=0.13u ng=2 m=1
.ends ev_scr_qn_dh
