* tlp: 100 ns current pulses with a 10 ns rise into {subckt}, one point a pulse read from 70 to 90 ns
.include {model}
.option seed=1
{temperature}.param amplitude=0

* the pulse is forced as a current, so a snapback cannot land on a branch that the solver picks, and
* the probe's 10 fF gives the pad a state while the clamp is still open
Ipulse 0 pad pulse(0 {{amplitude}} 0 10n 10n 90n 1u)
Cprobe pad 0 10f
Vsense pad dut 0
Xdut dut 0 {subckt}

.tran 0.1n 90n 0 0.5n

.control
set num_threads=1
foreach amplitude {amplitudes}
  alterparam amplitude=$amplitude
  reset
  run
  meas tran vlate avg v(pad) from=70n to=90n
  meas tran vhigh max v(pad) from=70n to=90n
  meas tran vlow min v(pad) from=70n to=90n
  meas tran ilate avg i(Vsense) from=70n to=90n
{probe_measures}  echo "tlp_point $amplitude $&vlate $&vhigh $&vlow $&ilate{probe_values}"
  destroy all
end
echo tlp_done
quit
.endc
.end
