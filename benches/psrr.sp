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
* Newton alone, every npn unit started off, and an error where no solution is found
source benches/newton_start.ngs
op
if v(x1.vo) < 1
  echo "error: VO below 1 V: no operating point by Newton or stepping, or the dead state"
  quit 1
end
if v(x1.fade) < v(vdd) - 0.2
  echo "error: the start-up injector is not off at the operating point"
  quit 1
end
if abs(v(x1.vr) / v(x1.vo) - 1.8) > 0.02
  echo "error: VR is not in regulation at the operating point"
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

* ripple at 10 kHz on the inner nodes, relative to the supply's
meas ac vr_10k_db find vdb(x1.vr) at=10k
meas ac cas_10k_db find vdb(x1.cas) at=10k
meas ac c1_10k_db find vdb(x1.c1) at=10k

set wr_singlescale
set wr_vecnames
wrdata psrr.txt rej rej_vo
.endc
.end
