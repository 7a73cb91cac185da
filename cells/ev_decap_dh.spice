* ev_decap_dh: pmos gate capacitors in inversion, 8 sites
.subckt ev_decap_dh VDD VSS
XMlow VDD VSS VDD VDD sg13_lv_pmos w=2.26u l=1.53u ng=1 m=1
XMhigh VDD VSS VDD VDD sg13_lv_pmos w=2.26u l=1.53u ng=1 m=1
.ends ev_decap_dh
