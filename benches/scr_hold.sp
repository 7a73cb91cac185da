* scr_hold, written by benches/scr_hold.py: {subckt}{instance} driven by a DC current from {low:g} A up to {top:g} A and back, {steps} steps each way, at {temp:g} C
.include {model}
.option seed=1
.temp {temp:g}

* the anode is forced by a current, because a forced voltage lands on whichever branch the solver finds;
* one sweep runs the current up and back down, geometric in v(step), so each point starts from the last
Vstep step 0 0
Bforce 0 anode i = {low:.6g} * pwr({top:.6g} / {low:.6g}, 1 - abs(1 - v(step)))
Vsense anode dut 0
Xdut dut 0 {subckt}{instance}
{beside}

.control
set num_threads=1
dc Vstep 0 2 {increment:.10g}
wrdata hold.txt i(Vsense) v(anode)
echo scr_hold_done
quit
.endc
.end
