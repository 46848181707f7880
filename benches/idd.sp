* idd: supply current in regulation, less the load's, from a settled power-up transient
.include cells/kakvolt.spice

* The operating point is not trusted for this figure: a failed one can leave the core in
* its dead state. The circuit is powered up on a 1 us ramp instead and the current is
* averaged over the last 20 us of a 150 us run, once the start-up injector has faded.
.param t_on=2e-6
.param tstop=150e-6
.param t_avg=20e-6
vsup sup 0 pwl(0 0 1e-6 0 {t_on} {vdd})
rsup sup vdd 10

* Trim pins at code 16, each through 1 kohm
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.csparam t_from={tstop - t_avg}
.csparam t_to={tstop}
.save v(vref) v(x1.vo) i(vsup)

.control
tran 0.5u $&t_to 0 0.5u
meas tran i_sup avg i(vsup) from=$&t_from to=$&t_to
meas tran v_load avg v(vref) from=$&t_from to=$&t_to
meas tran vref_a find v(vref) at=$&t_from
meas tran vref_b find v(vref) at=$&t_to
meas tran vo_end find v(x1.vo) at=$&t_to
if vo_end < 1
  echo "error: VO below 1 V at the end of the run"
  quit 1
end
* settled: VREF moves less than 0.1 mV over the averaging window
let drift = abs(vref_b - vref_a)
if drift > 1e-4
  echo "error: VREF still moves over the averaging window"
  quit 1
end
* The source's current is negative when it delivers power.
let idd = (-i_sup - v_load / 240e3) * 1e6
let iload = v_load / 240e3 * 1e6
echo "iload_ua = $&iload"
echo "idd_ua = $&idd"
.endc
.end
