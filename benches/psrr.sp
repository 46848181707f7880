* psrr: supply rejection at the VREF pin, ripple on the supply source
.include cells/kakvolt.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.4 v(x1.cas)=2.2 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.5} v(x1.d2)={vdd-0.5} v(x1.o1p)={vdd-0.85} v(x1.o1n)={vdd-0.7} v(x1.tail)={vdd-1.5} v(x1.pbias)={vdd-0.9}

.control
op
if v(x1.vo) < 1
  echo "error: VO below 1 V at the operating point"
  quit 1
end
ac dec 20 10 10meg
let rej = -db(v(vref))
let rej_vo = -db(v(x1.vo))
let sense = db(v(x1.d1) - v(x1.d2))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_vo_10k_db find rej_vo at=10k
meas ac sense_10k_db find sense at=10k
meas ac psrr_min_db min rej
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rej rej_vo
.endc
.end
