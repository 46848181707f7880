* supply_step: kakvolt powered up at 2.7 V, then the supply stepped to 3.6 V and back
.include cells/kakvolt.spice

* Supply sequence
* A 10 us power-up to the low end, 150 us to settle, then 1 us edges to the high end and
* back, 80 us apart. The corner's own supply is not used: the steps span the whole range.
.param v_low=2.7
.param v_high=3.6
.param ramp_start=1e-6
.param ramp=10e-6
.param edge=1e-6
.param t_up=150e-6
.param t_down=230e-6
.param tstop=310e-6
.param tmax=0.1e-6

* As in the startup bench: a tighter voltage tolerance, 1 Tohm from every node to ground
* and a tighter truncation error, without which the npn13G2 arrays stop a power-up on
* 'timestep too small'
.options vntol=1e-7
.options rshunt=1e12 trtol=1

vsup sup 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {v_low}
+ {t_up} {v_low} {t_up + edge} {v_high} {t_down} {v_high} {t_down + edge} {v_low})
rsup sup vdd 10

* Trim pins at code 16
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.csparam t_up_s={t_up}
.csparam t_down_s={t_down}
.csparam edge_s={edge}
.csparam v_low_v={v_low}
.csparam v_high_v={v_high}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}

* npn13G2 collectors: x1.c1, x1.c2, x1.xbias.cp, x1.xcurv.c3, x1.cd
.save v(sup) v(vref) v(x1.vo) v(x1.cas) v(x1.vr) v(x1.hold)
.save v(x1.c1) v(x1.c2) v(x1.xbias.cp) v(x1.xcurv.c3) v(x1.cd)

.control
* The post script reads the sequence from this file, so it never assumes it.
echo "t_up_s $&t_up_s" > supply_step_times.txt
echo "t_down_s $&t_down_s" >> supply_step_times.txt
echo "edge_s $&edge_s" >> supply_step_times.txt
echo "v_low_v $&v_low_v" >> supply_step_times.txt
echo "v_high_v $&v_high_v" >> supply_step_times.txt

tran $&tmax_s $&tstop_s 0 $&tmax_s

let vref = v(vref)
let vo = v(x1.vo)
let cas = v(x1.cas)
let vr = v(x1.vr)
let hold = v(x1.hold)
let c1 = v(x1.c1)
let c2 = v(x1.c2)
let cp = v(x1.xbias.cp)
let c3 = v(x1.xcurv.c3)
let cd = v(x1.cd)
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt sup vref vo cas vr hold c1 c2 cp c3 cd
.endc
