* core_ripple: differential ripple at the sense nodes of kv_core alone, ripple on its supply pin
.include cells/kv_core.spice
.include cells/kv_trim.spice

Xcore vdd 0 vb e cas d1 d2 tail o1p o1n t1 t2 t3 t4 t5 c1 c2 lk cd kv_core
Xtrim 0 t1 t2 t3 t4 t5 trim4 trim3 trim2 trim1 trim0 kv_trim

* supply with its ripple, and mid code through the pins' source impedances
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* Bases and CAS from quiet sources through the impedances that drive them in the whole
* circuit: the divider R_A || R_B and about 1/gm of the CAS follower. The base level is
* set below, where D1 and D2 balance.
vvb vbs 0 dc 0.99
rvb vbs vb 25k
vcas cass 0 dc 2.23
rcas cass cas 50k

* the amplifier's load mirror and tail at their working point, 0.5 uA a side
ro1n vdd o1n 1.3meg
ro1p vdd o1p 2.2meg
rtail tail 0 1.75meg
* the replica mirror's input, a diode at leakage current, and the floor sink on the ring
rlk vdd lk 100meg
rcd cd 0 500meg

.nodeset v(d1)={vdd-0.5} v(d2)={vdd-0.5} v(c1)=1.3 v(c2)=1.3 v(e)=0.4 v(vb)=0.99 v(cas)=2.23 v(tail)={vdd-1.5}

.control
* Open loop, D1 - D2 moves by tens of millivolts per millivolt at the bases, so find the
* base level that balances them before the ac run.
dc vvb 0.9 1.1 1m
let unbalance = v(d1) - v(d2)
meas dc vb_balanced when unbalance=0
alter vvb dc = vb_balanced
op
let sense_dc = v(d1) - v(d2)
if abs(sense_dc) > 5m
  echo "error: D1 and D2 differ by more than 5 mV after balancing"
  quit 1
end
print v(d1) v(d2) v(vb) v(e)
ac dec 20 100 1meg
let ripple = db(v(d1) - v(d2))
meas ac ripple_10k_db find ripple at=10k
meas ac ripple_d1_10k_db find vdb(d1) at=10k
.endc
.end
