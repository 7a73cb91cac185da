* ev_guard_dh: closed ptap1 rings on VSS and ntap1 rings on VDD, no devices
.subckt ev_guard_dh VDD VSS
.ends ev_guard_dh
