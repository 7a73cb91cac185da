* ev_tap_dh: well and substrate tie, no devices
.subckt ev_tap_dh VDD VSS
.ends ev_tap_dh
