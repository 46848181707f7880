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

.include benches/operating_point.inc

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
* In a true operating point F sits at VDD. A transient fallback that did not settle
* leaves it lower, with the injector still on.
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
