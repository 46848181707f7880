* trim_span: untrimmed VREF at mid code and the trim range, 27 C
.include cells/kakvolt.spice

* supply and trim pins through source impedances
vsup sup 0 {vdd}
rsup sup vdd 10
* trim code as a voltage, split into pin levels
vcode code 0 16
bt4 p4 0 v = {vdd} * floor(v(code) / 16 + 0.01)
bt3 p3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bt2 p2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bt1 p1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bt0 p0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
rt4 p4 trim4 1k
rt3 p3 trim3 1k
rt2 p2 trim2 1k
rt1 p1 trim1 1k
rt0 p0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.include benches/operating_point.inc

.control
* Newton alone, every npn unit started off, and an error where no solution is found
source benches/newton_start.ngs
* Two sweeps out from mid code, where the nodesets hold. A sweep that started at code 0
* failed Newton on some mismatch samples and fell back to the transient operating point.
dc vcode 16 31 1
let bad = 0
let k = 0
while k < length(v(vref))
  if v(x1.vo)[k] < 1
    let bad = bad + 1
  end
  * in a true operating point the start-up injector is off and F sits at VDD
  if v(x1.fade)[k] < v(vdd)[k] - 0.2
    let bad = bad + 1
  end
  if abs(v(x1.vr)[k] / v(x1.vo)[k] - 1.8) > 0.02
    let bad = bad + 1
  end
  let k = k + 1
end
let points = length(v(vref))
let mid = v(vref)[0]
let high = vecmax(v(vref))
let low = vecmin(v(vref))
let vb_mid = v(x1.vb)[0]
let e_mid = v(x1.e)[0]

dc vcode 16 0 -1
let bad = dc1.bad
let k = 0
while k < length(v(vref))
  if v(x1.vo)[k] < 1
    let bad = bad + 1
  end
  if v(x1.fade)[k] < v(vdd)[k] - 0.2
    let bad = bad + 1
  end
  if abs(v(x1.vr)[k] / v(x1.vo)[k] - 1.8) > 0.02
    let bad = bad + 1
  end
  let k = k + 1
end
let points = dc1.points + length(v(vref)) - 1
let mid = v(vref)[0]
let high = max(dc1.high, vecmax(v(vref)))
let low = min(dc1.low, vecmin(v(vref)))
let repeat = abs(mid - dc1.mid)

if bad > 0
  echo "error: VO below 1 V, the start-up injector on or VR out of regulation at $&bad codes"
else
  if points <> 32
    echo "error: the two sweeps ran $&points codes, not 32"
  else
    if repeat > 20e-6
      echo "error: the two sweeps start from different solutions at mid code"
    else
      let span_high = (high - mid) * 1000
      let span_low = (mid - low) * 1000
      let vb_mid = dc1.vb_mid
      let e_mid = dc1.e_mid
      echo "vref_mid_v = $&mid"
      echo "span_high_mv = $&span_high"
      echo "span_low_mv = $&span_low"
      echo "vb_mid_v = $&vb_mid"
      echo "e_mid_v = $&e_mid"
    end
  end
end
.endc
.end
