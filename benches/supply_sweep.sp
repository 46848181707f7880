* supply_sweep: slow supply ramp from 0 to 3.6 V and back, VREF compared on both ways
.include cells/kakvolt.spice

* 1.8 V/ms each way, far slower than any start-up, with 200 us at the top
.param t_up=2e-3
.param t_top=200e-6
.param t0=10e-6
.param tstop={t0 + 2 * t_up + t_top}
vsup sup 0 pwl(0 0 {t0} 0 {t0 + t_up} 3.6 {t0 + t_up + t_top} 3.6 {t0 + 2 * t_up + t_top} 0)
rsup sup vdd 10
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.options vntol=1e-7
.csparam tstop_s={tstop}
.save v(sup) v(vref) v(x1.vo) v(x1.vr)

.control
tran 1u $&tstop_s 0 1u

* VREF at the same supply on the way up and on the way down
meas tran up_27 find v(vref) when v(sup)=2.7 rise=1
meas tran down_27 find v(vref) when v(sup)=2.7 fall=1
meas tran up_30 find v(vref) when v(sup)=3.0 rise=1
meas tran down_30 find v(vref) when v(sup)=3.0 fall=1
meas tran up_33 find v(vref) when v(sup)=3.3 rise=1
meas tran down_33 find v(vref) when v(sup)=3.3 fall=1
meas tran up_36 find v(vref) when v(sup)=3.59 rise=1
meas tran down_36 find v(vref) when v(sup)=3.59 fall=1
let steps = vector(4)
let steps[0] = abs(up_27 - down_27) * 1000
let steps[1] = abs(up_30 - down_30) * 1000
let steps[2] = abs(up_33 - down_33) * 1000
let steps[3] = abs(up_36 - down_36) * 1000
let worst = vecmax(steps)
let levels = vector(8)
let levels[0] = up_27
let levels[1] = down_27
let levels[2] = up_30
let levels[3] = down_30
let levels[4] = up_33
let levels[5] = down_33
let levels[6] = up_36
let levels[7] = down_36
let lowest = vecmin(levels)
let highest = vecmax(levels)
echo "vref_hysteresis_mv = $&worst"
echo "vref_lowest_v = $&lowest"
echo "vref_highest_v = $&highest"
.endc
.end
