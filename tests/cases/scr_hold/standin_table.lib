* stand-in for the scr_hold bench: trigger 5 V at 1 mA, holding 1.5 V at 20 mA, 0.5 ohm above, from a table of V against I
.subckt standin_table VDD VSS
Vin VDD inner 0
Btable inner VSS v = pwl(i(Vin), 0, 0, 1m, 5, 20m, 1.5, 4, 3.49)
.ends standin_table
