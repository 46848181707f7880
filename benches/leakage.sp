* leakage: Q1 collector-substrate leakage against the replica current returned into C1
.include cells/kakvolt.spice

vsup sup 0 {vdd}
rsup sup vdd 10
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

* One probe unit at the bias of a Q1 unit, its substrate brought out to read the leakage
ebase pb 0 x1.vb 0 1
eemit pe 0 x1.xcore.eq1 0 1
ecoll pc 0 x1.c1 0 1
vsub psub 0 0
xprobe pc pb pe psub npn13G2 Nx=1 selft=0

.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.4 v(x1.cas)=2.2 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.5} v(x1.d2)={vdd-0.5} v(x1.o1p)={vdd-0.85} v(x1.o1n)={vdd-0.7} v(x1.tail)={vdd-1.5} v(x1.pbias)={vdd-0.9}

.control
op
if v(x1.vo) < 1
  echo "error: VO below 1 V at the operating point"
  quit 1
end
let leak = 512 * i(vsub) * 1e9
let replica = @n.x1.xbias.xml1c.nsg13_hv_pmos[ids] * 1e9
let residual = replica - leak
let q1 = @n.x1.xcore.xmc1.nsg13_hv_nmos[ids] * 1e9
let share = 100 * residual / q1
echo "q1_leak_na = $&leak"
echo "replica_na = $&replica"
echo "residual_na = $&residual"
echo "residual_pct = $&share"
.endc
.end
