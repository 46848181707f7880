* headroom: VDS less VDSAT of every stacked device, at the end of a settled power-up
.include cells/kakvolt.spice

* The devices of kv_core are read by name, so this deck needs the schematic core
* (signoff sim ... --schematic). The operating point is taken from the end of a power-up,
* as in the idd bench, rather than from a dc solution that may fall back to a transient.
* The supply ramps over 20 us: on the 1 us ramp the schematic core stopped at ff_hot on
* 'timestep too small' in an npn unit, and only the settled state is read here.
.param t_on=21e-6
.param tstop=200e-6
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

.csparam tstop_s={tstop}
.save v(vdd) v(vref) v(x1.vo) v(x1.vr) v(x1.vb) v(x1.cas) v(x1.c1) v(x1.c2) v(x1.lk)
.save v(x1.xcurv.c3) v(x1.cd) v(x1.xbias.cp) v(x1.fade)

.control
* Stacked devices in regulation, by cell. Diodes are listed too, since they set the
* headroom of the devices that they feed. Switches that are off in regulation (XMHP, XMH,
* XMCS, XMCBS) and the clamp (XMUV*) are left out.
set rail_n = ( xmt xma xmb )
set rail_p = ( xmp xmd xmda )
set core_n = ( xmc1 xmc2 xmcl xm1 xm2 )
set ea_n = ( xmt xmts xmpn xmgs )
set ea_p = ( xm3 xm4 xm3c xm4c xm6 xm6c xm6b xmpp xmgh )
set curv_n = ( xmc3 xms0 xms1 )
set bias_n = ( xmcp xmn0 xmnv xmnf xmnc xmncc xmnfc xmf xmsk xmnlb xmfd xmfk xmf1 xmf2 )
set bias_p = ( xmgp xmp0 xmp1 xmv0 xmvn xmpf xmv1 xmv1c xmpb xml0 xml0c xml1 xml1c xml2 xml2c xmlb xmfr )

foreach dev $rail_n
  save @n.x1.xrail.{$dev}.nsg13_hv_nmos[vds] @n.x1.xrail.{$dev}.nsg13_hv_nmos[vdss] @n.x1.xrail.{$dev}.nsg13_hv_nmos[ids]
end
foreach dev $rail_p
  save @n.x1.xrail.{$dev}.nsg13_hv_pmos[vds] @n.x1.xrail.{$dev}.nsg13_hv_pmos[vdss] @n.x1.xrail.{$dev}.nsg13_hv_pmos[ids]
end
foreach dev $core_n
  save @n.x1.xcore.{$dev}.nsg13_hv_nmos[vds] @n.x1.xcore.{$dev}.nsg13_hv_nmos[vdss] @n.x1.xcore.{$dev}.nsg13_hv_nmos[ids]
end
foreach dev $ea_n
  save @n.x1.xea.{$dev}.nsg13_hv_nmos[vds] @n.x1.xea.{$dev}.nsg13_hv_nmos[vdss] @n.x1.xea.{$dev}.nsg13_hv_nmos[ids]
end
foreach dev $ea_p
  save @n.x1.xea.{$dev}.nsg13_hv_pmos[vds] @n.x1.xea.{$dev}.nsg13_hv_pmos[vdss] @n.x1.xea.{$dev}.nsg13_hv_pmos[ids]
end
foreach dev $curv_n
  save @n.x1.xcurv.{$dev}.nsg13_hv_nmos[vds] @n.x1.xcurv.{$dev}.nsg13_hv_nmos[vdss] @n.x1.xcurv.{$dev}.nsg13_hv_nmos[ids]
end
foreach dev $bias_n
  save @n.x1.xbias.{$dev}.nsg13_hv_nmos[vds] @n.x1.xbias.{$dev}.nsg13_hv_nmos[vdss] @n.x1.xbias.{$dev}.nsg13_hv_nmos[ids]
end
foreach dev $bias_p
  save @n.x1.xbias.{$dev}.nsg13_hv_pmos[vds] @n.x1.xbias.{$dev}.nsg13_hv_pmos[vdss] @n.x1.xbias.{$dev}.nsg13_hv_pmos[ids]
end

tran 0.5u $&tstop_s 0 0.5u

let last = length(time) - 1
let vo_end = v(x1.vo)[last]
let f_end = v(x1.fade)[last]
let vdd_end = v(vdd)[last]
if vo_end < 1
  echo "error: VO below 1 V at the end of the run"
  quit 1
end
if f_end < vdd_end - 0.2
  echo "error: the start-up injector is not off at the end of the run"
  quit 1
end

* Node levels
let level = v(x1.vr)[last]
echo "v_vr = $&level"
let level = v(x1.vb)[last]
echo "v_vb = $&level"
let level = v(x1.cas)[last]
echo "v_cas = $&level"
let level = v(x1.c1)[last]
echo "v_c1 = $&level"
let level = v(x1.c2)[last]
echo "v_c2 = $&level"
let level = v(x1.xcurv.c3)[last]
echo "v_c3 = $&level"
let level = v(x1.cd)[last]
echo "v_cd = $&level"
let level = v(x1.lk)[last]
echo "v_lk = $&level"
let level = v(x1.xbias.cp)[last]
echo "v_cp = $&level"
let level = v(x1.c1)[last] - v(x1.vb)[last]
echo "c1_over_vb = $&level"

* VDS less VDSAT in volts, and the drain current in nanoamperes
* PSP gives vds, vdss and ids of a PMOS with the signs of an NMOS.
foreach dev $rail_n
  let margin = @n.x1.xrail.{$dev}.nsg13_hv_nmos[vds][last] - @n.x1.xrail.{$dev}.nsg13_hv_nmos[vdss][last]
  let current = @n.x1.xrail.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "margin_rail_{$dev} = $&margin"
  echo "ids_rail_{$dev} = $&current"
end
foreach dev $rail_p
  let margin = @n.x1.xrail.{$dev}.nsg13_hv_pmos[vds][last] - @n.x1.xrail.{$dev}.nsg13_hv_pmos[vdss][last]
  let current = @n.x1.xrail.{$dev}.nsg13_hv_pmos[ids][last] * 1e9
  echo "margin_rail_{$dev} = $&margin"
  echo "ids_rail_{$dev} = $&current"
end
foreach dev $core_n
  let margin = @n.x1.xcore.{$dev}.nsg13_hv_nmos[vds][last] - @n.x1.xcore.{$dev}.nsg13_hv_nmos[vdss][last]
  let current = @n.x1.xcore.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "margin_core_{$dev} = $&margin"
  echo "ids_core_{$dev} = $&current"
end
foreach dev $ea_n
  let margin = @n.x1.xea.{$dev}.nsg13_hv_nmos[vds][last] - @n.x1.xea.{$dev}.nsg13_hv_nmos[vdss][last]
  let current = @n.x1.xea.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "margin_ea_{$dev} = $&margin"
  echo "ids_ea_{$dev} = $&current"
end
foreach dev $ea_p
  let margin = @n.x1.xea.{$dev}.nsg13_hv_pmos[vds][last] - @n.x1.xea.{$dev}.nsg13_hv_pmos[vdss][last]
  let current = @n.x1.xea.{$dev}.nsg13_hv_pmos[ids][last] * 1e9
  echo "margin_ea_{$dev} = $&margin"
  echo "ids_ea_{$dev} = $&current"
end
foreach dev $curv_n
  let margin = @n.x1.xcurv.{$dev}.nsg13_hv_nmos[vds][last] - @n.x1.xcurv.{$dev}.nsg13_hv_nmos[vdss][last]
  let current = @n.x1.xcurv.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "margin_curv_{$dev} = $&margin"
  echo "ids_curv_{$dev} = $&current"
end
foreach dev $bias_n
  let margin = @n.x1.xbias.{$dev}.nsg13_hv_nmos[vds][last] - @n.x1.xbias.{$dev}.nsg13_hv_nmos[vdss][last]
  let current = @n.x1.xbias.{$dev}.nsg13_hv_nmos[ids][last] * 1e9
  echo "margin_bias_{$dev} = $&margin"
  echo "ids_bias_{$dev} = $&current"
end
foreach dev $bias_p
  let margin = @n.x1.xbias.{$dev}.nsg13_hv_pmos[vds][last] - @n.x1.xbias.{$dev}.nsg13_hv_pmos[vdss][last]
  let current = @n.x1.xbias.{$dev}.nsg13_hv_pmos[ids][last] * 1e9
  echo "margin_bias_{$dev} = $&margin"
  echo "ids_bias_{$dev} = $&current"
end
.endc
.end
