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

.nodeset v(vo)=1.2 v(vb)=1.0 v(e)=0.4 v(cas)=2.2 v(vref)=1.2 v(hold)={vdd} v(xstart.sn)={vdd}
+ v(d1)={vdd-0.5} v(d2)={vdd-0.5} v(o1p)={vdd-0.85} v(o1n)={vdd-0.7} v(tail)={vdd-1.5} v(pbias)={vdd-0.9}

.control
op
if v(vo) < 1
  echo "error: VO below 1 V at the operating point"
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
