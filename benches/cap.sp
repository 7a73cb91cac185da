* cap: small-signal capacitance of ev_decap_dh and of the kit's sg13g2_decap_8 between their rails at vdd

Vdd vdd 0 dc {vdd} ac 1
Xdecap vdd 0 ev_decap_dh
Hsense sense 0 Vdd 1

* the kit's decap beside it
Vkit vdd_kit 0 dc {vdd} ac 1
Xkit vdd_kit 0 sg13g2_decap_8
Hkit sense_kit 0 Vkit 1

.ac lin 3 0.5meg 1.5meg
.save all
.meas ac isense find vi(sense) at=1meg
.meas ac ev_decap_dh_ff param='-isense/(2*3.14159265358979*1e6)*1e15'
.meas ac isense_kit find vi(sense_kit) at=1meg
.meas ac sg13g2_decap_8_ff param='-isense_kit/(2*3.14159265358979*1e6)*1e15'
.end
