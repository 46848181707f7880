* leakage: Q1 collector leakage against the replica current returned into C1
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

* Probe units stand in for a Q1 unit, so that no device inside kv_core is read by name
* (signoff renumbers the devices of an extracted core). Their nets are the ones the layout
* labels.

* Q1 unit at its own bias, for Q1's current
ebase pb 0 x1.vb 0 1
eemit pe 0 x1.xcore.eq1 0 1
ecoll pc 0 x1.c1 0 1
xprobe pc pb pe 0 npn13G2 Nx=1 selft=0

* Q1 unit with V_BE = 0 at Q1's collector-base and collector-substrate voltages
* Its collector current is the leakage alone: to the substrate and, across the reverse
* biased collector-base junction, to the base (about 3% of the total at 125 C). R_C1 senses
* both, so the replica must return both.
eleak pl 0 x1.c1 0 1
ebl pbl 0 x1.vb 0 1
vsub psub 0 0
xleak pl pbl pbl psub npn13G2 Nx=1 selft=0

* Guesses for 125 C, where this bench runs at every corner, from settled power-ups at
* ss_cold and ff_hot process.
* Without those on the start-up nodes and the buffer's zero node, Newton can fail and
* ngspice falls back to a transient operating point, which leaves the injector on.
.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.54 v(x1.cas)=2.15 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.69} v(x1.d2)={vdd-0.69} v(x1.o1p)={vdd-1.1} v(x1.o1n)={vdd-0.55} v(x1.tail)={vdd-1.6} v(x1.pbias)={vdd-0.9}
+ v(x1.xstart.r)={vdd} v(x1.xstart.f)={vdd} v(x1.xstart.y)=0 v(x1.xstart.na)=0 v(x1.xstart.nj)=0 v(x1.xstart.nk)=0
+ v(x1.xstart.pk)=1.2 v(x1.xstart.pb1)={vdd-0.9} v(x1.xbuf.stage1)=0.5 v(x1.xbuf.zero)=0.5 v(x1.c1)=1.3 v(x1.c2)=1.3
+ v(x1.xea.czd)={vdd-0.55} v(x1.xea.cz)=1.2 v(x1.xea.s3)={vdd-0.55} v(x1.xea.s4)={vdd-0.8}
+ v(x1.lk)={vdd-1.15} v(x1.xbias.la)={vdd-0.46} v(x1.xcore.cd)=1.25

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
* Q1 has 1024 units. Both probes draw their collector current out of an E source, whose
* current is then negative.
let q1 = -1024 * i(ecoll) * 1e9
let leak = -1024 * i(eleak) * 1e9
let substrate = 1024 * i(vsub) * 1e9
let replica = @n.x1.xbias.xml1c.nsg13_hv_pmos[ids] * 1e9
if q1 <= 0
  echo "error: the probe unit carries no collector current"
  quit 1
end
if substrate <= 0
  echo "error: the leakage unit shows no substrate current"
  quit 1
end
if leak < substrate
  echo "error: the leakage unit's collector carries less than its substrate current"
  quit 1
end
let residual = replica - leak
let share = 100 * residual / q1
echo "q1_na = $&q1"
echo "q1_leak_na = $&leak"
echo "q1_substrate_na = $&substrate"
echo "replica_na = $&replica"
echo "residual_na = $&residual"
echo "residual_pct = $&share"
.endc
.end
