* Operating-point guesses for the top-level instance x1, from settled power-ups at tt,
* ss_cold and ff_hot, shared by the DC benches. Without those on the start-up nodes and the
* buffer's zero node, Newton can fail and ngspice falls back to a transient operating point.
.nodeset v(x1.vo)=1.2 v(x1.vb)=1.0 v(x1.e)=0.4 v(x1.cas)=2.22 v(vref)=1.2 v(x1.hold)={vdd} v(x1.xstart.sn)={vdd}
+ v(x1.d1)={vdd-0.5} v(x1.d2)={vdd-0.5} v(x1.o1p)={vdd-1.13} v(x1.o1n)={vdd-0.67} v(x1.tail)={vdd-1.5} v(x1.pbias)={vdd-0.9}
+ v(x1.xstart.r)={vdd} v(x1.xstart.f)={vdd} v(x1.xstart.y)=0 v(x1.xstart.na)=0 v(x1.xstart.nj)=0 v(x1.xstart.nk)=0
+ v(x1.xstart.pk)=1.2 v(x1.xstart.pb1)={vdd-0.9} v(x1.xbuf.stage1)=0.6 v(x1.xbuf.zero)=0.6 v(x1.c1)=1.3 v(x1.c2)=1.3
+ v(x1.xea.czd)={vdd-0.5} v(x1.xea.cz)=1.2 v(x1.xea.s3)={vdd-0.5} v(x1.xea.s4)={vdd-0.5}
