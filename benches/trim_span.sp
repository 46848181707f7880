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

.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.4 v(x1.cas)=2.2 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.5} v(x1.d2)={vdd-0.5} v(x1.o1p)={vdd-0.85} v(x1.o1n)={vdd-0.7} v(x1.tail)={vdd-1.5} v(x1.pbias)={vdd-0.9}

.control
dc vcode 0 31 1
let vref = v(vref)
let vo_low = 0
let k = 0
while k < 32
  if v(x1.vo)[k] < 1
    let vo_low = vo_low + 1
  end
  let k = k + 1
end
if vo_low > 0
  echo "error: VO below 1 V at $&vo_low codes"
else
  let vmid = vref[16]
  let span_high = (vecmax(vref) - vmid) * 1000
  let span_low = (vmid - vecmin(vref)) * 1000
  print vref
  echo "vref_mid_v = $&vmid"
  echo "span_high_mv = $&span_high"
  echo "span_low_mv = $&span_low"
  let vb_mid = v(x1.vb)[16]
  let e_mid = v(x1.e)[16]
  echo "vb_mid_v = $&vb_mid"
  echo "e_mid_v = $&e_mid"
end
.endc
.end
