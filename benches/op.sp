* op: operating point of the preamp, the core and the baseband, each device's distance from the edge of its region
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

rant ant 0 50
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.csparam vbench={v_host}
.control
set num_threads=1
op

* saturated devices: Vds - Vdsat; tuned triode units: Vov - Vds
let edge_mv = 1e6
foreach dev xenv.xlna.xmcs xenv.xlna.xmcas xenv.xlna.xmref xenv.xlna.xmcb1 xenv.xlna.xmcb2 xenv.xcore.xa1.xm3 xenv.xcore.xa1.xm4 xenv.xcore.xa1.xm6 xenv.xcore.xa2.xm3 xenv.xcore.xa2.xm4 xenv.xcore.xa2.xm6 xenv.xcore.xbias.xmnd xenv.xcore.xbias.xmno
  let margin = 1000*(@n.{$dev}.nsg13_lv_nmos[vds] - @n.{$dev}.nsg13_lv_nmos[vdss])
  echo "$dev $&margin"
  if margin < edge_mv
    let edge_mv = margin
  end
end
foreach dev xenv.xcore.xa1.xmt xenv.xcore.xa1.xm1 xenv.xcore.xa1.xm2 xenv.xcore.xa1.xm7 xenv.xcore.xa2.xmt xenv.xcore.xa2.xm1 xenv.xcore.xa2.xm2 xenv.xcore.xa2.xm7 xenv.xcore.xbias.xmpb0 xenv.xcore.xbias.xmp0 xenv.xcore.xbias.xmpr xenv.xcore.xbias.xmx0 xenv.xcore.xbias.xmxr xenv.xcore.xbias.xmpl xenv.xcore.xbias.xmpn xenv.xcore.xbias.xmpt xenv.xcore.xdet.xmpa xenv.xcore.xdet.xmpb xenv.xbb.xmb xenv.xbb.xmt xenv.xbb.xm1 xenv.xbb.xm2 xenv.xbb.xmi
  let margin = 1000*(@n.{$dev}.nsg13_lv_pmos[vds] - @n.{$dev}.nsg13_lv_pmos[vdss])
  echo "$dev $&margin"
  if margin < edge_mv
    let edge_mv = margin
  end
end
foreach dev xenv.xcore.xdet.xmr xenv.xcore.xdet.xmla xenv.xcore.xdet.xmlb
  let margin = 1000*(@n.{$dev}.nsg13_lv_nmos[vgt] - @n.{$dev}.nsg13_lv_nmos[vds])
  echo "$dev $&margin"
  if margin < edge_mv
    let edge_mv = margin
  end
end

* the baseband's leak and output-level bias, outside the row (printed to the log only)
foreach dev xenv.xbb.xmkd xenv.xbb.xmk1 xenv.xbb.xmk2
  let margin = 1000*(@n.{$dev}.nsg13_lv_nmos[vds] - @n.{$dev}.nsg13_lv_nmos[vdss])
  echo "bb $dev $&margin"
end
foreach dev xenv.xbb.xmbk xenv.xbb.xmir xenv.xbb.xmil
  let margin = 1000*(@n.{$dev}.nsg13_lv_pmos[vds] - @n.{$dev}.nsg13_lv_pmos[vdss])
  echo "bb $dev $&margin"
end

* MLA and MLB against V
let vds_a_mv = 1000*(v(outa) - vbench)
let vds_b_mv = 1000*(v(outb) - vbench)
let load_vds_mv = abs(vds_a_mv)
if abs(vds_b_mv) > load_vds_mv
  let load_vds_mv = abs(vds_b_mv)
end
print edge_mv load_vds_mv
.endc
.end
