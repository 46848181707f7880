* idd: supply current in regulation, less the load's, from a settled power-up transient
.include cells/kakvolt.spice

* The operating point is not trusted for this figure: a failed one can leave the core in
* its dead state. The circuit is powered up on a 1 us ramp instead and the current is
* averaged over the last 20 us of a 150 us run, once the start-up injector has faded.
.param t_on=2e-6
.param tstop=150e-6
.param t_avg=20e-6
vsup sup 0 pwl(0 0 1e-6 0 {t_on} {vdd})

* As in the startup bench: without them the npn13G2 arrays stop the ramp on 'timestep too
* small'
.options vntol=1e-7
* and as there, 1 Tohm from every node to ground and a tighter truncation error, without
* which the tt power-up on the extracted core stopped at 4.9 us in a Q1 unit
.options rshunt=1e12 trtol=1
rsup sup vdd 10

* Trim pins at code 16, each through 1 kohm
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 kakvolt
rload vref 0 240k
cload vref 0 20p

.csparam t_from={tstop - t_avg}
.csparam t_to={tstop}
.save v(vref) v(x1.vo) i(vsup)

* Every net of the cells but the drawn core's, whose settled values benches/op_guess.py
* writes into benches/operating_point.inc
* begin generated nets (benches/op_guess.py --nets)
.save v(vref) v(x1.c1) v(x1.c2) v(x1.cas) v(x1.cd) v(x1.d1)
+ v(x1.d2) v(x1.e) v(x1.fade) v(x1.hold) v(x1.ibuf) v(x1.iconst)
+ v(x1.lk) v(x1.nbias) v(x1.nj) v(x1.nref) v(x1.o1n) v(x1.o1p)
+ v(x1.pbias) v(x1.pv) v(x1.t1) v(x1.t2) v(x1.t3) v(x1.t4)
+ v(x1.t5) v(x1.tail) v(x1.vb) v(x1.vo) v(x1.vr) v(x1.xbias.casr)
+ v(x1.xbias.cb) v(x1.xbias.cp) v(x1.xbias.ep) v(x1.xbias.gp) v(x1.xbias.la) v(x1.xbias.lb1)
+ v(x1.xbias.lb2) v(x1.xbias.lcb) v(x1.xbias.nf) v(x1.xbias.pb) v(x1.xbias.pf) v(x1.xbias.pfc)
+ v(x1.xbias.pfn) v(x1.xbias.vc1) v(x1.xbuf.bias_p) v(x1.xbuf.mirror) v(x1.xbuf.stage1) v(x1.xbuf.tail)
+ v(x1.xbuf.zero) v(x1.xcore.eq1) v(x1.xcore.net_100_n29) v(x1.xcore.net_100_n29_43) v(x1.xcore.net_102_n29) v(x1.xcore.net_102_n9)
+ v(x1.xcore.net_104_n29) v(x1.xcore.net_104_n9) v(x1.xcore.net_106_n29) v(x1.xcore.net_106_n29_43) v(x1.xcore.net_108_n29) v(x1.xcore.net_108_n9)
+ v(x1.xcore.net_110_n29) v(x1.xcore.net_110_n29_43) v(x1.xcore.net_112_n29) v(x1.xcore.net_112_n9) v(x1.xcore.net_114_n29) v(x1.xcore.net_114_n29_43)
+ v(x1.xcore.net_115_n58) v(x1.xcore.net_116_n29) v(x1.xcore.net_116_n9) v(x1.xcore.net_117_n58) v(x1.xcore.net_117_n58_43) v(x1.xcore.net_118_n29)
+ v(x1.xcore.net_118_n29_43) v(x1.xcore.net_119_n38) v(x1.xcore.net_119_n58) v(x1.xcore.net_120_n29) v(x1.xcore.net_120_n9) v(x1.xcore.net_121_n38)
+ v(x1.xcore.net_121_n58) v(x1.xcore.net_122_n29) v(x1.xcore.net_122_n29_43) v(x1.xcore.net_123_n58) v(x1.xcore.net_123_n58_43) v(x1.xcore.net_124_n29)
+ v(x1.xcore.net_124_n29_43) v(x1.xcore.net_125_n38) v(x1.xcore.net_125_n58) v(x1.xcore.net_126_n29) v(x1.xcore.net_126_n9) v(x1.xcore.net_127_n58)
+ v(x1.xcore.net_127_n58_43) v(x1.xcore.net_128_n29) v(x1.xcore.net_128_n29_43) v(x1.xcore.net_129_n58) v(x1.xcore.net_129_n58_43) v(x1.xcore.net_130_n29)
+ v(x1.xcore.net_130_n9) v(x1.xcore.net_131_n38) v(x1.xcore.net_131_n58) v(x1.xcore.net_132_n29) v(x1.xcore.net_132_n29_43) v(x1.xcore.net_133_n58)
+ v(x1.xcore.net_133_n58_43) v(x1.xcore.net_134_n29) v(x1.xcore.net_134_n9) v(x1.xcore.net_135_n38) v(x1.xcore.net_135_n58) v(x1.xcore.net_136_n29)
+ v(x1.xcore.net_136_n29_43) v(x1.xcore.net_137_n38) v(x1.xcore.net_137_n58) v(x1.xcore.net_138_n29) v(x1.xcore.net_138_n9) v(x1.xcore.net_139_n58)
+ v(x1.xcore.net_139_n58_43) v(x1.xcore.net_140_n29) v(x1.xcore.net_140_n9) v(x1.xcore.net_141_n38) v(x1.xcore.net_141_n58) v(x1.xcore.net_142_n29)
+ v(x1.xcore.net_142_n29_43) v(x1.xcore.net_143_n58) v(x1.xcore.net_143_n58_43) v(x1.xcore.net_144_n29) v(x1.xcore.net_144_n9) v(x1.xcore.net_145_n58)
+ v(x1.xcore.net_145_n58_43) v(x1.xcore.net_146_n29) v(x1.xcore.net_146_n29_43) v(x1.xcore.net_147_n38) v(x1.xcore.net_147_n58) v(x1.xcore.net_148_n29)
+ v(x1.xcore.net_148_n9) v(x1.xcore.net_149_n38) v(x1.xcore.net_149_n58) v(x1.xcore.net_150_n29) v(x1.xcore.net_150_n29_43) v(x1.xcore.net_151_n58)
+ v(x1.xcore.net_151_n58_43) v(x1.xcore.net_152_n29) v(x1.xcore.net_152_n9) v(x1.xcore.net_153_n38) v(x1.xcore.net_153_n58) v(x1.xcore.net_154_n29)
+ v(x1.xcore.net_154_n29_43) v(x1.xcore.net_155_n58) v(x1.xcore.net_155_n58_43) v(x1.xcore.net_156_n29) v(x1.xcore.net_156_n9) v(x1.xcore.net_157_n58)
+ v(x1.xcore.net_157_n58_43) v(x1.xcore.net_158_n29) v(x1.xcore.net_158_n29_43) v(x1.xcore.net_159_n38) v(x1.xcore.net_159_n58) v(x1.xcore.net_160_n29)
+ v(x1.xcore.net_160_n29_43) v(x1.xcore.net_161_n58) v(x1.xcore.net_161_n58_43) v(x1.xcore.net_162_n29) v(x1.xcore.net_162_n9) v(x1.xcore.net_163_n38)
+ v(x1.xcore.net_163_n58) v(x1.xcore.net_164_n29) v(x1.xcore.net_164_n29_43) v(x1.xcore.net_165_n38) v(x1.xcore.net_165_n58) v(x1.xcore.net_166_n29)
+ v(x1.xcore.net_166_n9) v(x1.xcore.net_167_n58) v(x1.xcore.net_168_n29) v(x1.xcore.net_168_n29_43) v(x1.xcore.net_169_n58) v(x1.xcore.net_170_n29)
+ v(x1.xcore.net_170_n9) v(x1.xcore.net_171_n58) v(x1.xcore.net_172_n29) v(x1.xcore.net_172_n29_43) v(x1.xcore.net_174_n29) v(x1.xcore.net_174_n9)
+ v(x1.xcore.net_176_n29) v(x1.xcore.net_176_n9) v(x1.xcore.net_178_n29) v(x1.xcore.net_178_n29_43) v(x1.xcore.net_180_n29) v(x1.xcore.net_180_n9)
+ v(x1.xcore.net_182_n29) v(x1.xcore.net_182_n29_43) v(x1.xcore.net_182_n63_5) v(x1.xcore.net_184_n29) v(x1.xcore.net_184_n9) v(x1.xcore.net_185_n63_5)
+ v(x1.xcore.net_185_n63_93) v(x1.xcore.net_186_n29) v(x1.xcore.net_186_n29_43) v(x1.xcore.net_188_n29) v(x1.xcore.net_188_n62_78) v(x1.xcore.net_188_n63_5)
+ v(x1.xcore.net_188_n9) v(x1.xcore.net_190_n29) v(x1.xcore.net_190_n29_43) v(x1.xcore.net_191_n63_5) v(x1.xcore.net_191_n63_93) v(x1.xcore.net_192_n29)
+ v(x1.xcore.net_192_n9) v(x1.xcore.net_194_n29) v(x1.xcore.net_194_n29_43) v(x1.xcore.net_194_n62_78) v(x1.xcore.net_194_n63_5) v(x1.xcore.net_196_n29)
+ v(x1.xcore.net_196_n29_43) v(x1.xcore.net_197_n63_5) v(x1.xcore.net_197_n63_93) v(x1.xcore.net_198_n29) v(x1.xcore.net_198_n9) v(x1.xcore.net_200_n29)
+ v(x1.xcore.net_200_n29_43) v(x1.xcore.net_200_n62_78) v(x1.xcore.net_200_n63_5) v(x1.xcore.net_202_n29) v(x1.xcore.net_202_n9) v(x1.xcore.net_203_n63_5)
+ v(x1.xcore.net_203_n63_93) v(x1.xcore.net_204_n29) v(x1.xcore.net_204_n29_43) v(x1.xcore.net_206_n29) v(x1.xcore.net_206_n62_78) v(x1.xcore.net_206_n63_5)
+ v(x1.xcore.net_206_n9) v(x1.xcore.net_208_n29) v(x1.xcore.net_208_n29_43) v(x1.xcore.net_209_n63_5) v(x1.xcore.net_209_n63_93) v(x1.xcore.net_210_n29)
+ v(x1.xcore.net_210_n9) v(x1.xcore.net_212_n29) v(x1.xcore.net_212_n62_78) v(x1.xcore.net_212_n63_5) v(x1.xcore.net_212_n9) v(x1.xcore.net_214_n29)
+ v(x1.xcore.net_214_n29_43) v(x1.xcore.net_215_n63_5) v(x1.xcore.net_215_n63_93) v(x1.xcore.net_216_n29) v(x1.xcore.net_216_n9) v(x1.xcore.net_218_n29)
+ v(x1.xcore.net_218_n29_43) v(x1.xcore.net_218_n62_78) v(x1.xcore.net_218_n63_5) v(x1.xcore.net_220_n29) v(x1.xcore.net_220_n9) v(x1.xcore.net_221_n63_5)
+ v(x1.xcore.net_221_n63_93) v(x1.xcore.net_222_n29) v(x1.xcore.net_222_n29_43) v(x1.xcore.net_224_n29) v(x1.xcore.net_224_n62_78) v(x1.xcore.net_224_n63_5)
+ v(x1.xcore.net_224_n9) v(x1.xcore.net_226_n29) v(x1.xcore.net_226_n29_43) v(x1.xcore.net_227_n63_5) v(x1.xcore.net_227_n63_93) v(x1.xcore.net_228_n29)
+ v(x1.xcore.net_228_n9) v(x1.xcore.net_230_n29) v(x1.xcore.net_230_n29_43) v(x1.xcore.net_230_n63_5) v(x1.xcore.net_232_n29) v(x1.xcore.net_232_n29_43)
+ v(x1.xcore.net_233_n63_5) v(x1.xcore.net_233_n63_93) v(x1.xcore.net_234_n29) v(x1.xcore.net_234_n9) v(x1.xcore.net_236_n29) v(x1.xcore.net_236_n29_43)
+ v(x1.xcore.net_236_n62_78) v(x1.xcore.net_236_n63_5) v(x1.xcore.net_238_n29) v(x1.xcore.net_238_n9) v(x1.xcore.net_239_n63_5) v(x1.xcore.net_239_n63_93)
+ v(x1.xcore.net_240_n29) v(x1.xcore.net_240_n29_43) v(x1.xcore.net_242_n29) v(x1.xcore.net_242_n62_78) v(x1.xcore.net_242_n63_5) v(x1.xcore.net_242_n9)
+ v(x1.xcore.net_244_n29) v(x1.xcore.net_244_n29_43) v(x1.xcore.net_245_n63_5) v(x1.xcore.net_245_n63_93) v(x1.xcore.net_246_n29) v(x1.xcore.net_246_n9)
+ v(x1.xcore.net_248_n29) v(x1.xcore.net_248_n62_78) v(x1.xcore.net_248_n63_5) v(x1.xcore.net_250_n29) v(x1.xcore.net_250_n29_43) v(x1.xcore.net_251_n63_5)
+ v(x1.xcore.net_251_n63_93) v(x1.xcore.net_252_n29) v(x1.xcore.net_252_n9) v(x1.xcore.net_254_n29) v(x1.xcore.net_254_n29_43) v(x1.xcore.net_254_n63_5)
+ v(x1.xcore.net_256_n29) v(x1.xcore.net_257_n63_5) v(x1.xcore.net_257_n63_93) v(x1.xcore.net_258_n29) v(x1.xcore.net_260_n62_78) v(x1.xcore.net_260_n63_5)
+ v(x1.xcore.net_263_n63_5) v(x1.xcore.net_263_n63_93) v(x1.xcore.net_266_n63_5) v(x1.xcore.net_269_n63_5) v(x1.xcore.net_269_n63_93) v(x1.xcore.net_272_n63_5)
+ v(x1.xcore.net_275_n63_5) v(x1.xcore.net_278_n63_5) v(x1.xcore.net_58_n29) v(x1.xcore.net_60_n29) v(x1.xcore.net_60_n29_43) v(x1.xcore.net_62_n29)
+ v(x1.xcore.net_62_n9) v(x1.xcore.net_64_n29) v(x1.xcore.net_64_n29_43) v(x1.xcore.net_66_n29) v(x1.xcore.net_66_n9) v(x1.xcore.net_68_n29)
+ v(x1.xcore.net_68_n9) v(x1.xcore.net_70_n29) v(x1.xcore.net_70_n29_43) v(x1.xcore.net_72_n29) v(x1.xcore.net_72_n9) v(x1.xcore.net_74_n29)
+ v(x1.xcore.net_74_n29_43) v(x1.xcore.net_76_n29) v(x1.xcore.net_76_n9) v(x1.xcore.net_78_n29) v(x1.xcore.net_78_n29_43) v(x1.xcore.net_80_n29)
+ v(x1.xcore.net_80_n9) v(x1.xcore.net_82_n29) v(x1.xcore.net_82_n29_43) v(x1.xcore.net_84_n29) v(x1.xcore.net_84_n9) v(x1.xcore.net_86_n29)
+ v(x1.xcore.net_86_n29_43) v(x1.xcore.net_88_n29) v(x1.xcore.net_88_n29_43) v(x1.xcore.net_90_n29) v(x1.xcore.net_90_n9) v(x1.xcore.net_92_n29)
+ v(x1.xcore.net_92_n29_43) v(x1.xcore.net_94_n29) v(x1.xcore.net_94_n9) v(x1.xcore.net_96_n29) v(x1.xcore.net_96_n29_43) v(x1.xcore.net_98_n29)
+ v(x1.xcore.net_98_n9) v(x1.xcurv.c3) v(x1.xcurv.e3) v(x1.xcurv.r3t) v(x1.xea.cz) v(x1.xea.gh)
+ v(x1.xea.pcasc) v(x1.xea.rat) v(x1.xea.s3) v(x1.xea.s4) v(x1.xea.tn) v(x1.xrail.at)
+ v(x1.xrail.ax) v(x1.xrail.axd) v(x1.xrail.fb) v(x1.xrail.pg) v(x1.xrail.rd) v(x1.xrail.rk)
+ v(x1.xrail.rt) v(x1.xrail.vf1) v(x1.xrail.vof) v(x1.xstart.low) v(x1.xstart.na) v(x1.xstart.nk)
+ v(x1.xstart.pb1) v(x1.xstart.pk) v(x1.xstart.r) v(x1.xstart.rl) v(x1.xstart.sn) v(x1.xstart.sr)
+ v(x1.xstart.sup) v(x1.xstart.ud) v(x1.xstart.uo) v(x1.xstart.ut) v(x1.xstart.x) v(x1.xstart.y)
* end generated nets

.control
tran 50n $&t_to 0 50n
meas tran i_sup avg i(vsup) from=$&t_from to=$&t_to
meas tran v_load avg v(vref) from=$&t_from to=$&t_to
meas tran vref_a find v(vref) at=$&t_from
meas tran vref_b find v(vref) at=$&t_to
meas tran vo_end find v(x1.vo) at=$&t_to
if vo_end < 1
  echo "error: VO below 1 V at the end of the run"
  quit 1
end
* settled: VREF moves less than 0.1 mV over the averaging window
let drift = abs(vref_b - vref_a)
if drift > 1e-4
  echo "error: VREF still moves over the averaging window"
  quit 1
end
* The source's current is negative when it delivers power.
let idd = (-i_sup - v_load / 240e3) * 1e6
let iload = v_load / 240e3 * 1e6
set wr_singlescale
set wr_vecnames
* begin generated nets (benches/op_guess.py --nets)
wrdata powerup.txt v(vref) v(x1.c1) v(x1.c2) v(x1.cas) v(x1.cd) v(x1.d1)
+ v(x1.d2) v(x1.e) v(x1.fade) v(x1.hold) v(x1.ibuf) v(x1.iconst)
+ v(x1.lk) v(x1.nbias) v(x1.nj) v(x1.nref) v(x1.o1n) v(x1.o1p)
+ v(x1.pbias) v(x1.pv) v(x1.t1) v(x1.t2) v(x1.t3) v(x1.t4)
+ v(x1.t5) v(x1.tail) v(x1.vb) v(x1.vo) v(x1.vr) v(x1.xbias.casr)
+ v(x1.xbias.cb) v(x1.xbias.cp) v(x1.xbias.ep) v(x1.xbias.gp) v(x1.xbias.la) v(x1.xbias.lb1)
+ v(x1.xbias.lb2) v(x1.xbias.lcb) v(x1.xbias.nf) v(x1.xbias.pb) v(x1.xbias.pf) v(x1.xbias.pfc)
+ v(x1.xbias.pfn) v(x1.xbias.vc1) v(x1.xbuf.bias_p) v(x1.xbuf.mirror) v(x1.xbuf.stage1) v(x1.xbuf.tail)
+ v(x1.xbuf.zero) v(x1.xcore.eq1) v(x1.xcore.net_100_n29) v(x1.xcore.net_100_n29_43) v(x1.xcore.net_102_n29) v(x1.xcore.net_102_n9)
+ v(x1.xcore.net_104_n29) v(x1.xcore.net_104_n9) v(x1.xcore.net_106_n29) v(x1.xcore.net_106_n29_43) v(x1.xcore.net_108_n29) v(x1.xcore.net_108_n9)
+ v(x1.xcore.net_110_n29) v(x1.xcore.net_110_n29_43) v(x1.xcore.net_112_n29) v(x1.xcore.net_112_n9) v(x1.xcore.net_114_n29) v(x1.xcore.net_114_n29_43)
+ v(x1.xcore.net_115_n58) v(x1.xcore.net_116_n29) v(x1.xcore.net_116_n9) v(x1.xcore.net_117_n58) v(x1.xcore.net_117_n58_43) v(x1.xcore.net_118_n29)
+ v(x1.xcore.net_118_n29_43) v(x1.xcore.net_119_n38) v(x1.xcore.net_119_n58) v(x1.xcore.net_120_n29) v(x1.xcore.net_120_n9) v(x1.xcore.net_121_n38)
+ v(x1.xcore.net_121_n58) v(x1.xcore.net_122_n29) v(x1.xcore.net_122_n29_43) v(x1.xcore.net_123_n58) v(x1.xcore.net_123_n58_43) v(x1.xcore.net_124_n29)
+ v(x1.xcore.net_124_n29_43) v(x1.xcore.net_125_n38) v(x1.xcore.net_125_n58) v(x1.xcore.net_126_n29) v(x1.xcore.net_126_n9) v(x1.xcore.net_127_n58)
+ v(x1.xcore.net_127_n58_43) v(x1.xcore.net_128_n29) v(x1.xcore.net_128_n29_43) v(x1.xcore.net_129_n58) v(x1.xcore.net_129_n58_43) v(x1.xcore.net_130_n29)
+ v(x1.xcore.net_130_n9) v(x1.xcore.net_131_n38) v(x1.xcore.net_131_n58) v(x1.xcore.net_132_n29) v(x1.xcore.net_132_n29_43) v(x1.xcore.net_133_n58)
+ v(x1.xcore.net_133_n58_43) v(x1.xcore.net_134_n29) v(x1.xcore.net_134_n9) v(x1.xcore.net_135_n38) v(x1.xcore.net_135_n58) v(x1.xcore.net_136_n29)
+ v(x1.xcore.net_136_n29_43) v(x1.xcore.net_137_n38) v(x1.xcore.net_137_n58) v(x1.xcore.net_138_n29) v(x1.xcore.net_138_n9) v(x1.xcore.net_139_n58)
+ v(x1.xcore.net_139_n58_43) v(x1.xcore.net_140_n29) v(x1.xcore.net_140_n9) v(x1.xcore.net_141_n38) v(x1.xcore.net_141_n58) v(x1.xcore.net_142_n29)
+ v(x1.xcore.net_142_n29_43) v(x1.xcore.net_143_n58) v(x1.xcore.net_143_n58_43) v(x1.xcore.net_144_n29) v(x1.xcore.net_144_n9) v(x1.xcore.net_145_n58)
+ v(x1.xcore.net_145_n58_43) v(x1.xcore.net_146_n29) v(x1.xcore.net_146_n29_43) v(x1.xcore.net_147_n38) v(x1.xcore.net_147_n58) v(x1.xcore.net_148_n29)
+ v(x1.xcore.net_148_n9) v(x1.xcore.net_149_n38) v(x1.xcore.net_149_n58) v(x1.xcore.net_150_n29) v(x1.xcore.net_150_n29_43) v(x1.xcore.net_151_n58)
+ v(x1.xcore.net_151_n58_43) v(x1.xcore.net_152_n29) v(x1.xcore.net_152_n9) v(x1.xcore.net_153_n38) v(x1.xcore.net_153_n58) v(x1.xcore.net_154_n29)
+ v(x1.xcore.net_154_n29_43) v(x1.xcore.net_155_n58) v(x1.xcore.net_155_n58_43) v(x1.xcore.net_156_n29) v(x1.xcore.net_156_n9) v(x1.xcore.net_157_n58)
+ v(x1.xcore.net_157_n58_43) v(x1.xcore.net_158_n29) v(x1.xcore.net_158_n29_43) v(x1.xcore.net_159_n38) v(x1.xcore.net_159_n58) v(x1.xcore.net_160_n29)
+ v(x1.xcore.net_160_n29_43) v(x1.xcore.net_161_n58) v(x1.xcore.net_161_n58_43) v(x1.xcore.net_162_n29) v(x1.xcore.net_162_n9) v(x1.xcore.net_163_n38)
+ v(x1.xcore.net_163_n58) v(x1.xcore.net_164_n29) v(x1.xcore.net_164_n29_43) v(x1.xcore.net_165_n38) v(x1.xcore.net_165_n58) v(x1.xcore.net_166_n29)
+ v(x1.xcore.net_166_n9) v(x1.xcore.net_167_n58) v(x1.xcore.net_168_n29) v(x1.xcore.net_168_n29_43) v(x1.xcore.net_169_n58) v(x1.xcore.net_170_n29)
+ v(x1.xcore.net_170_n9) v(x1.xcore.net_171_n58) v(x1.xcore.net_172_n29) v(x1.xcore.net_172_n29_43) v(x1.xcore.net_174_n29) v(x1.xcore.net_174_n9)
+ v(x1.xcore.net_176_n29) v(x1.xcore.net_176_n9) v(x1.xcore.net_178_n29) v(x1.xcore.net_178_n29_43) v(x1.xcore.net_180_n29) v(x1.xcore.net_180_n9)
+ v(x1.xcore.net_182_n29) v(x1.xcore.net_182_n29_43) v(x1.xcore.net_182_n63_5) v(x1.xcore.net_184_n29) v(x1.xcore.net_184_n9) v(x1.xcore.net_185_n63_5)
+ v(x1.xcore.net_185_n63_93) v(x1.xcore.net_186_n29) v(x1.xcore.net_186_n29_43) v(x1.xcore.net_188_n29) v(x1.xcore.net_188_n62_78) v(x1.xcore.net_188_n63_5)
+ v(x1.xcore.net_188_n9) v(x1.xcore.net_190_n29) v(x1.xcore.net_190_n29_43) v(x1.xcore.net_191_n63_5) v(x1.xcore.net_191_n63_93) v(x1.xcore.net_192_n29)
+ v(x1.xcore.net_192_n9) v(x1.xcore.net_194_n29) v(x1.xcore.net_194_n29_43) v(x1.xcore.net_194_n62_78) v(x1.xcore.net_194_n63_5) v(x1.xcore.net_196_n29)
+ v(x1.xcore.net_196_n29_43) v(x1.xcore.net_197_n63_5) v(x1.xcore.net_197_n63_93) v(x1.xcore.net_198_n29) v(x1.xcore.net_198_n9) v(x1.xcore.net_200_n29)
+ v(x1.xcore.net_200_n29_43) v(x1.xcore.net_200_n62_78) v(x1.xcore.net_200_n63_5) v(x1.xcore.net_202_n29) v(x1.xcore.net_202_n9) v(x1.xcore.net_203_n63_5)
+ v(x1.xcore.net_203_n63_93) v(x1.xcore.net_204_n29) v(x1.xcore.net_204_n29_43) v(x1.xcore.net_206_n29) v(x1.xcore.net_206_n62_78) v(x1.xcore.net_206_n63_5)
+ v(x1.xcore.net_206_n9) v(x1.xcore.net_208_n29) v(x1.xcore.net_208_n29_43) v(x1.xcore.net_209_n63_5) v(x1.xcore.net_209_n63_93) v(x1.xcore.net_210_n29)
+ v(x1.xcore.net_210_n9) v(x1.xcore.net_212_n29) v(x1.xcore.net_212_n62_78) v(x1.xcore.net_212_n63_5) v(x1.xcore.net_212_n9) v(x1.xcore.net_214_n29)
+ v(x1.xcore.net_214_n29_43) v(x1.xcore.net_215_n63_5) v(x1.xcore.net_215_n63_93) v(x1.xcore.net_216_n29) v(x1.xcore.net_216_n9) v(x1.xcore.net_218_n29)
+ v(x1.xcore.net_218_n29_43) v(x1.xcore.net_218_n62_78) v(x1.xcore.net_218_n63_5) v(x1.xcore.net_220_n29) v(x1.xcore.net_220_n9) v(x1.xcore.net_221_n63_5)
+ v(x1.xcore.net_221_n63_93) v(x1.xcore.net_222_n29) v(x1.xcore.net_222_n29_43) v(x1.xcore.net_224_n29) v(x1.xcore.net_224_n62_78) v(x1.xcore.net_224_n63_5)
+ v(x1.xcore.net_224_n9) v(x1.xcore.net_226_n29) v(x1.xcore.net_226_n29_43) v(x1.xcore.net_227_n63_5) v(x1.xcore.net_227_n63_93) v(x1.xcore.net_228_n29)
+ v(x1.xcore.net_228_n9) v(x1.xcore.net_230_n29) v(x1.xcore.net_230_n29_43) v(x1.xcore.net_230_n63_5) v(x1.xcore.net_232_n29) v(x1.xcore.net_232_n29_43)
+ v(x1.xcore.net_233_n63_5) v(x1.xcore.net_233_n63_93) v(x1.xcore.net_234_n29) v(x1.xcore.net_234_n9) v(x1.xcore.net_236_n29) v(x1.xcore.net_236_n29_43)
+ v(x1.xcore.net_236_n62_78) v(x1.xcore.net_236_n63_5) v(x1.xcore.net_238_n29) v(x1.xcore.net_238_n9) v(x1.xcore.net_239_n63_5) v(x1.xcore.net_239_n63_93)
+ v(x1.xcore.net_240_n29) v(x1.xcore.net_240_n29_43) v(x1.xcore.net_242_n29) v(x1.xcore.net_242_n62_78) v(x1.xcore.net_242_n63_5) v(x1.xcore.net_242_n9)
+ v(x1.xcore.net_244_n29) v(x1.xcore.net_244_n29_43) v(x1.xcore.net_245_n63_5) v(x1.xcore.net_245_n63_93) v(x1.xcore.net_246_n29) v(x1.xcore.net_246_n9)
+ v(x1.xcore.net_248_n29) v(x1.xcore.net_248_n62_78) v(x1.xcore.net_248_n63_5) v(x1.xcore.net_250_n29) v(x1.xcore.net_250_n29_43) v(x1.xcore.net_251_n63_5)
+ v(x1.xcore.net_251_n63_93) v(x1.xcore.net_252_n29) v(x1.xcore.net_252_n9) v(x1.xcore.net_254_n29) v(x1.xcore.net_254_n29_43) v(x1.xcore.net_254_n63_5)
+ v(x1.xcore.net_256_n29) v(x1.xcore.net_257_n63_5) v(x1.xcore.net_257_n63_93) v(x1.xcore.net_258_n29) v(x1.xcore.net_260_n62_78) v(x1.xcore.net_260_n63_5)
+ v(x1.xcore.net_263_n63_5) v(x1.xcore.net_263_n63_93) v(x1.xcore.net_266_n63_5) v(x1.xcore.net_269_n63_5) v(x1.xcore.net_269_n63_93) v(x1.xcore.net_272_n63_5)
+ v(x1.xcore.net_275_n63_5) v(x1.xcore.net_278_n63_5) v(x1.xcore.net_58_n29) v(x1.xcore.net_60_n29) v(x1.xcore.net_60_n29_43) v(x1.xcore.net_62_n29)
+ v(x1.xcore.net_62_n9) v(x1.xcore.net_64_n29) v(x1.xcore.net_64_n29_43) v(x1.xcore.net_66_n29) v(x1.xcore.net_66_n9) v(x1.xcore.net_68_n29)
+ v(x1.xcore.net_68_n9) v(x1.xcore.net_70_n29) v(x1.xcore.net_70_n29_43) v(x1.xcore.net_72_n29) v(x1.xcore.net_72_n9) v(x1.xcore.net_74_n29)
+ v(x1.xcore.net_74_n29_43) v(x1.xcore.net_76_n29) v(x1.xcore.net_76_n9) v(x1.xcore.net_78_n29) v(x1.xcore.net_78_n29_43) v(x1.xcore.net_80_n29)
+ v(x1.xcore.net_80_n9) v(x1.xcore.net_82_n29) v(x1.xcore.net_82_n29_43) v(x1.xcore.net_84_n29) v(x1.xcore.net_84_n9) v(x1.xcore.net_86_n29)
+ v(x1.xcore.net_86_n29_43) v(x1.xcore.net_88_n29) v(x1.xcore.net_88_n29_43) v(x1.xcore.net_90_n29) v(x1.xcore.net_90_n9) v(x1.xcore.net_92_n29)
+ v(x1.xcore.net_92_n29_43) v(x1.xcore.net_94_n29) v(x1.xcore.net_94_n9) v(x1.xcore.net_96_n29) v(x1.xcore.net_96_n29_43) v(x1.xcore.net_98_n29)
+ v(x1.xcore.net_98_n9) v(x1.xcurv.c3) v(x1.xcurv.e3) v(x1.xcurv.r3t) v(x1.xea.cz) v(x1.xea.gh)
+ v(x1.xea.pcasc) v(x1.xea.rat) v(x1.xea.s3) v(x1.xea.s4) v(x1.xea.tn) v(x1.xrail.at)
+ v(x1.xrail.ax) v(x1.xrail.axd) v(x1.xrail.fb) v(x1.xrail.pg) v(x1.xrail.rd) v(x1.xrail.rk)
+ v(x1.xrail.rt) v(x1.xrail.vf1) v(x1.xrail.vof) v(x1.xstart.low) v(x1.xstart.na) v(x1.xstart.nk)
+ v(x1.xstart.pb1) v(x1.xstart.pk) v(x1.xstart.r) v(x1.xstart.rl) v(x1.xstart.sn) v(x1.xstart.sr)
+ v(x1.xstart.sup) v(x1.xstart.ud) v(x1.xstart.uo) v(x1.xstart.ut) v(x1.xstart.x) v(x1.xstart.y)
* end generated nets
echo "iload_ua = $&iload"
echo "idd_ua = $&idd"
.endc
.end
