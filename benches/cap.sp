* cap: small-signal capacitance of ev_decap_dh between its rails at vdd

Vdd vdd 0 dc {vdd} ac 1
Xdecap vdd 0 ev_decap_dh
Hsense sense 0 Vdd 1

.ac lin 3 0.5meg 1.5meg
.save all
.meas ac isense find vi(sense) at=1meg
.meas ac ev_decap_dh_ff param='-isense/(2*3.14159265358979*1e6)*1e15'
.end
