* op: operating point margins of the whole amplifier
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm}
vinn inns 0 {vcm}
rinp inps inp 1k
rinn inns inn 1k
xdut vdd 0 inp inn ref out ina
cl out 0 10p
rl out 0 1meg

.control
* The offset and supply benches confirm this operating point from a transient after a supply ramp.
op
echo "device vds(V) vdsat(V) margin(V) id(uA) gm(uS)"
let worst_margin = 10
foreach device xcore.xgm.xta1 xcore.xgm.xca1 xcore.xgm.xa1 xcore.xgm.xa2 xcore.xgm.xtb1 xcore.xgm.xcb1 xcore.xgm.xb1 xcore.xgm.xb2 xcore.xfc.xma xcore.xfc.xca xcore.xfc.xmb xcore.xfc.xcb xout.xop xout.xfp xout.xp1 xout.xp2 xout.xns
  set instance = @m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt
  set vds_name = {$instance}[vds]
  set vdsat_name = {$instance}[vdsat]
  set id_name = {$instance}[id]
  set gm_name = {$instance}[gm]
  let vds = abs($vds_name)
  let vdsat = abs($vdsat_name)
  let margin = vds - vdsat
  let id = abs($id_name) * 1e6
  let gm = abs($gm_name) * 1e6
  echo "$device $&vds $&vdsat $&margin $&id $&gm"
  if margin < worst_margin
    let worst_margin = margin
  end
end
foreach device xcore.xfc.xsa1 xcore.xfc.xsb1 xcore.xfc.xna xcore.xfc.xnb xout.xon xout.xfn xout.xn1 xout.xn2 xout.xps1
  set instance = @m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8
  set vds_name = {$instance}[vds]
  set vdsat_name = {$instance}[vdsat]
  set id_name = {$instance}[id]
  set gm_name = {$instance}[gm]
  let vds = abs($vds_name)
  let vdsat = abs($vdsat_name)
  let margin = vds - vdsat
  let id = abs($id_name) * 1e6
  let gm = abs($gm_name) * 1e6
  echo "$device $&vds $&vdsat $&margin $&id $&gm"
  if margin < worst_margin
    let worst_margin = margin
  end
end
let sink_stack_vds = v(xdut.xamp.xcore.folda)
echo "node folda $&sink_stack_vds"
let foldb = v(xdut.xamp.xcore.foldb)
echo "node foldb $&foldb"
let gp = v(xdut.xamp.gp)
let gn = v(xdut.xamp.gn)
echo "node gp $&gp"
echo "node gn $&gn"
let replica_vds = v(xdut.xamp.xcore.xfc.dp) - v(xdut.xamp.xcore.xfc.dn)
echo "node dp-dn $&replica_vds"
let worst_margin_mv = worst_margin * 1000
let iq_out_ua = abs(@m.xdut.xamp.xout.xon.msky130_fd_pr__nfet_01v8[id]) * 1e6
let v_folda = v(xdut.xamp.xcore.folda)
echo "worst_margin_mv = $&worst_margin_mv"
echo "iq_out_ua = $&iq_out_ua"
echo "v_folda = $&v_folda"
.endc
.end
