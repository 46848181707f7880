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

* Guesses that hold at every corner, from settled power-ups at tt, ss_cold and ff_hot.
* Without those on the start-up nodes and the buffer's zero node, Newton can fail and
* ngspice falls back to a transient operating point, which leaves the injector on.
.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.4 v(x1.cas)=2.22 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.5} v(x1.d2)={vdd-0.5} v(x1.o1p)={vdd-1.13} v(x1.o1n)={vdd-0.67} v(x1.tail)={vdd-1.5} v(x1.pbias)={vdd-0.9}
+ v(x1.xstart.r)={vdd} v(x1.xstart.f)={vdd} v(x1.xstart.y)=0 v(x1.xstart.na)=0 v(x1.xstart.nj)=0 v(x1.xstart.nk)=0
+ v(x1.xstart.pk)=1.2 v(x1.xstart.pb1)={vdd-0.9} v(x1.xbuf.stage1)=0.6 v(x1.xbuf.zero)=0.6 v(x1.c1)=1.3 v(x1.c2)=1.3
+ v(x1.xea.czd)={vdd-0.5} v(x1.xea.cz)=1.2 v(x1.xea.s3)={vdd-0.5} v(x1.xea.s4)={vdd-0.5}

.control
* If Newton fails from the guesses above, ngspice 45 falls back to a transient operating
* point. By default that runs 10 us, too short for the start-up's fade; this one runs
* 200 us. Its supply ramp stays off: with it on, the next analysis of the same run (the
* ac after op) solved to every node at zero. The check on F below still
* rejects a run that did not settle.
optran 1 1 1 0.5u 200u 0
op
if v(x1.vo) < 1
  echo "error: VO below 1 V at the operating point"
  quit 1
end
* A failed operating point falls back to a short transient, which leaves the start-up
* injector half on. In a true one F sits at VDD.
if v(x1.xstart.f) < v(vdd) - 0.2
  echo "error: the start-up injector is not off at the operating point"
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
