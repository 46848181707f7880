* leakage: Q1 collector leakage against the replica current returned into C1
.include cells/kakvolt.spice

* The circuit is powered up from 0 V and read at the end of the run, once the residual has
* settled. A dc operating point at 125 C on the drawn core failed Newton, gmin and source
* stepping, and ngspice's transient fallback had not finished after 20 minutes.
.param t_on=2e-6
.param tstop=160e-6
.param t_check=140e-6
vsup sup 0 pwl(0 0 1e-6 0 {t_on} {vdd})
rsup sup vdd 10
.options vntol=1e-7

* Trim pins at code 16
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

.csparam tstop_s={tstop}
.csparam t_check_s={t_check}
.save v(vref) v(x1.vo) v(x1.fade) v(vdd) i(ecoll) i(eleak) i(vsub)

.control
* Replica mirror and its floor
* The current into C1 is XML1C's less the floor sink XMF1, which takes back what the
* mirror returns of the floor into LK.
set mirror = ( xml0 xml0c xml1 xml1c xml2 xml2c xmlb xmfr )
set floor = ( xmnlb xmfd xmfk xmf1 xmf2 )
foreach dev $mirror
  save @n.x1.xbias.{$dev}.nsg13_hv_pmos[ids]
end
foreach dev $floor
  save @n.x1.xbias.{$dev}.nsg13_hv_nmos[ids]
end

tran 0.5u $&tstop_s 0 0.5u

meas tran vo_end find v(x1.vo) at=$&tstop_s
meas tran f_end find v(x1.fade) at=$&tstop_s
meas tran vdd_end find v(vdd) at=$&tstop_s
if vo_end < 1
  echo "error: VO below 1 V at the end of the run"
  quit 1
end
if f_end < vdd_end - 0.2
  echo "error: the start-up injector is not off at the end of the run"
  quit 1
end

* Q1 has 1024 units. Both probes draw their collector current out of an E source, whose
* current is then negative.
let replica_i = @n.x1.xbias.xml1c.nsg13_hv_pmos[ids] - @n.x1.xbias.xmf1.nsg13_hv_nmos[ids]
meas tran coll_end find i(ecoll) at=$&tstop_s
meas tran leak_end find i(eleak) at=$&tstop_s
meas tran sub_end find i(vsub) at=$&tstop_s
meas tran replica_end find replica_i at=$&tstop_s
meas tran leak_check find i(eleak) at=$&t_check_s
meas tran replica_check find replica_i at=$&t_check_s
let q1 = -1024 * coll_end * 1e9
let leak = -1024 * leak_end * 1e9
let substrate = 1024 * sub_end * 1e9
let replica = replica_end * 1e9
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

* settled: the residual moves by less than a tenth of the row's bound over the last 20 us
let residual_check = (replica_check + 1024 * leak_check) * 1e9
let drift = abs(100 * (residual - residual_check) / q1)
if drift > 0.005
  echo "error: the residual still moves at the end of the run"
  quit 1
end

echo "q1_na = $&q1"
echo "q1_leak_na = $&leak"
echo "q1_substrate_na = $&substrate"
echo "replica_na = $&replica"
echo "residual_na = $&residual"
echo "residual_pct = $&share"

* Mirror currents in nanoamperes
let last = length(time) - 1
foreach dev $mirror
  let current = @n.x1.xbias.{$dev}.nsg13_hv_pmos[ids][last] * 1e9
  echo "ids_{$dev}_na = $&current"
end
foreach dev $floor
  let current = @n.x1.xbias.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "ids_{$dev}_na = $&current"
end
.endc
.end
