* stand-in for the tlp bench: trigger 5 V at 1 mA, holding 3 V at 2 mA and 2 ohm above, from a table of V against I
* the table reads the current through a 1 ns lag, which keeps its falling part stable under a forced current
.subckt standin_table VDD VSS
Vin VDD inner 0
Bsense VSS lag i = i(Vin)
Rlag lag VSS 1k
Clag lag VSS 1p
Btable inner VSS v = pwl(v(lag) / 1k, 0, 0, 1m, 5, 2m, 3, 1, 4.996)
.ends standin_table
