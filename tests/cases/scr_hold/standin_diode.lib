* stand-in for the scr_hold bench: 2 ohm and a forward diode, which never snaps back
.subckt standin_diode VDD VSS
Rseries VDD anode 2
Dforward anode VSS standin_forward
.model standin_forward d(is=1e-14)
.ends standin_diode
