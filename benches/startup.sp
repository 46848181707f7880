* startup: kakvolt powered up from 0 V at mid trim code
.include cells/kakvolt.spice

* Supply ramp
* The ramp time comes from signoff as .param ramp (1 us and 1 ms), so the deck sets none.
.param ramp_start=1e-6
.param settle=150e-6
.param tstop={ramp_start + ramp + settle}
.param tmax={min(ramp / 20, 0.5e-6)}

* A tighter voltage tolerance than the configuration's: with the default, the npn13G2
* arrays stopped the 1 ms ramp at tt and -40 C on 'timestep too small' near 2.1 V
.options vntol=1e-7
* 1 Tohm from every node to ground and a tighter truncation error. On the extracted core the
* power-ups at -40 C stopped on 'timestep too small' in a Q1 unit (tt at 5.2 us and ss_cold at
* 7.4 us on the 1 us ramp). rshunt alone got ss_cold through but not tt, and trtol=1 as well
* got tt through.
.options rshunt=1e12 trtol=1

vsup sup 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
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


.csparam ramp_s={ramp}
.csparam ramp_start_s={ramp_start}
.csparam supply_v={vdd}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}

* npn13G2 collectors: x1.c1, x1.c2, x1.xbias.cp, x1.xcurv.c3, x1.cd
.save v(sup) v(vref) v(x1.vo) v(x1.cas) v(x1.vr) v(x1.xea.s4) v(x1.hold)
.save v(x1.c1) v(x1.c2) v(x1.xbias.cp) v(x1.xcurv.c3) v(x1.cd)

.control
* The post script reads the ramp from this file, so it never assumes the corner.
echo "ramp_start_s $&ramp_start_s" > startup_ramp.txt
echo "ramp_s $&ramp_s" >> startup_ramp.txt
echo "supply_v $&supply_v" >> startup_ramp.txt

* Everything starts from 0 V, so the operating point needs no initial conditions.
tran $&tmax_s $&tstop_s 0 $&tmax_s

let vref = v(vref)
let vo = v(x1.vo)
let cas = v(x1.cas)
let vr = v(x1.vr)
let s4 = v(x1.xea.s4)
let hold = v(x1.hold)
let c1 = v(x1.c1)
let c2 = v(x1.c2)
let cp = v(x1.xbias.cp)
let c3 = v(x1.xcurv.c3)
let cd = v(x1.cd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt sup vref vo cas vr s4 hold c1 c2 cp c3 cd
.endc
