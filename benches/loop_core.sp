* loop_core: core loop gain, Tian probe between the first stage and the second-stage gates

* leaf cells wired as in cells/kakvolt.spice, with O1P split at the probe
Xcore vdd 0 vb e cas d1 d2 tail o1p o1n t1 t2 t3 t4 t5 c1 c2 lk kv_core
Xtrim 0 t1 t2 t3 t4 t5 trim4 trim3 trim2 trim1 trim0 kv_trim
Xea vdd 0 tail o1p o1n g6 vo vb iconst ibuf nbias hold kv_ea
Xbias vdd 0 vb vo cas nbias pbias nref c1 c2 lk kv_bias
Xcurv vdd 0 vb e cas iconst kv_curv
Xstart vdd 0 vo pbias nref hold kv_start
Xbuf vdd 0 vo vref vref ibuf kv_buf

* probe
vprobe g6 o1p dc 0 ac 1
iinj 0 o1p dc 0 ac 0

* supply and mid code through source impedances
vsup sup 0 {vdd}
rsup sup vdd 10
csup vdd 0 100n
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rload vref 0 240k
cload vref 0 20p

* Guesses that hold at every corner, from settled power-ups at tt, ss_cold and ff_hot.
* Without those on the start-up nodes and the buffer's zero node, Newton can fail and
* ngspice falls back to a transient operating point, which leaves the injector on.
.nodeset v(vo)=1.2 v(vb)=1.0 v(e)=0.4 v(cas)=2.22 v(vref)=1.2 v(hold)={vdd} v(xstart.sn)={vdd}
+ v(d1)={vdd-0.5} v(d2)={vdd-0.5} v(o1p)={vdd-1.13} v(o1n)={vdd-0.67} v(tail)={vdd-1.5} v(pbias)={vdd-0.9}
+ v(xstart.r)={vdd} v(xstart.f)={vdd} v(xstart.y)=0 v(xstart.na)=0 v(xstart.nj)=0 v(xstart.nk)=0
+ v(xstart.pk)=1.2 v(xstart.pb1)={vdd-0.9} v(xbuf.stage1)=0.6 v(xbuf.zero)=0.6 v(c1)=1.3 v(c2)=1.3
+ v(xea.czd)={vdd-0.5} v(xea.cz)=1.2 v(xea.s3)={vdd-0.5} v(xea.s4)={vdd-0.5}

.control
* If Newton fails from the guesses above, ngspice 45 falls back to a transient operating
* point. By default that runs 10 us, too short for the start-up's fade; this one runs
* 200 us. Its supply ramp stays off: with it on, the next analysis of the same run (the
* ac after op) solved to every node at zero. The check on F below still
* rejects a run that did not settle.
optran 1 1 1 0.5u 200u 0
op
if v(vo) < 1
  echo "error: VO below 1 V at the operating point"
  quit 1
end
* In a true operating point F sits at VDD. A transient fallback that did not settle
* leaves it lower, with the injector still on.
if v(xstart.f) < v(vdd) - 0.2
  echo "error: the start-up injector is not off at the operating point"
  quit 1
end
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg
let vx = v(o1p)
let vy = v(g6)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 40 10 100meg
let ip = i(vprobe)
wrdata loop.txt ac1.vx ac1.vy ip
.endc
.end
