* op: operating point margins of the whole amplifier
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm}
vinn inns 0 {vcm}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

* SINK STACK COPIES
* A stack saturates as one long device, so the top device's Vdsat says little. Copies of one fold sink,
* gated from the amplifier's VBN, sit at 0.6 V and at V(FOLDA) - 100 mV to V(FOLDA) + 40 mV. The drain
* voltage at which a copy gives 99 % of the current at 0.6 V is the stack's edge.
vcopy_top copy_top 0 0.6
xcopy_top copy_top copy_gate 0 copy_stack
ecopy_gate copy_gate 0 xdut.xamp.vbn 0 1
* The copies below are written by benches/op_copies.py.
ecopy0 copy_drive0 0 xdut.xamp.xcore.folda 0 1
vcopy0 copy_drive0 copy_drain0 0.1
xcopy0 copy_drain0 copy_gate 0 copy_stack
ecopy1 copy_drive1 0 xdut.xamp.xcore.folda 0 1
vcopy1 copy_drive1 copy_drain1 0.095
xcopy1 copy_drain1 copy_gate 0 copy_stack
ecopy2 copy_drive2 0 xdut.xamp.xcore.folda 0 1
vcopy2 copy_drive2 copy_drain2 0.09
xcopy2 copy_drain2 copy_gate 0 copy_stack
ecopy3 copy_drive3 0 xdut.xamp.xcore.folda 0 1
vcopy3 copy_drive3 copy_drain3 0.085
xcopy3 copy_drain3 copy_gate 0 copy_stack
ecopy4 copy_drive4 0 xdut.xamp.xcore.folda 0 1
vcopy4 copy_drive4 copy_drain4 0.08
xcopy4 copy_drain4 copy_gate 0 copy_stack
ecopy5 copy_drive5 0 xdut.xamp.xcore.folda 0 1
vcopy5 copy_drive5 copy_drain5 0.075
xcopy5 copy_drain5 copy_gate 0 copy_stack
ecopy6 copy_drive6 0 xdut.xamp.xcore.folda 0 1
vcopy6 copy_drive6 copy_drain6 0.07
xcopy6 copy_drain6 copy_gate 0 copy_stack
ecopy7 copy_drive7 0 xdut.xamp.xcore.folda 0 1
vcopy7 copy_drive7 copy_drain7 0.065
xcopy7 copy_drain7 copy_gate 0 copy_stack
ecopy8 copy_drive8 0 xdut.xamp.xcore.folda 0 1
vcopy8 copy_drive8 copy_drain8 0.06
xcopy8 copy_drain8 copy_gate 0 copy_stack
ecopy9 copy_drive9 0 xdut.xamp.xcore.folda 0 1
vcopy9 copy_drive9 copy_drain9 0.055
xcopy9 copy_drain9 copy_gate 0 copy_stack
ecopy10 copy_drive10 0 xdut.xamp.xcore.folda 0 1
vcopy10 copy_drive10 copy_drain10 0.05
xcopy10 copy_drain10 copy_gate 0 copy_stack
ecopy11 copy_drive11 0 xdut.xamp.xcore.folda 0 1
vcopy11 copy_drive11 copy_drain11 0.045
xcopy11 copy_drain11 copy_gate 0 copy_stack
ecopy12 copy_drive12 0 xdut.xamp.xcore.folda 0 1
vcopy12 copy_drive12 copy_drain12 0.04
xcopy12 copy_drain12 copy_gate 0 copy_stack
ecopy13 copy_drive13 0 xdut.xamp.xcore.folda 0 1
vcopy13 copy_drive13 copy_drain13 0.035
xcopy13 copy_drain13 copy_gate 0 copy_stack
ecopy14 copy_drive14 0 xdut.xamp.xcore.folda 0 1
vcopy14 copy_drive14 copy_drain14 0.03
xcopy14 copy_drain14 copy_gate 0 copy_stack
ecopy15 copy_drive15 0 xdut.xamp.xcore.folda 0 1
vcopy15 copy_drive15 copy_drain15 0.025
xcopy15 copy_drain15 copy_gate 0 copy_stack
ecopy16 copy_drive16 0 xdut.xamp.xcore.folda 0 1
vcopy16 copy_drive16 copy_drain16 0.02
xcopy16 copy_drain16 copy_gate 0 copy_stack
ecopy17 copy_drive17 0 xdut.xamp.xcore.folda 0 1
vcopy17 copy_drive17 copy_drain17 0.015
xcopy17 copy_drain17 copy_gate 0 copy_stack
ecopy18 copy_drive18 0 xdut.xamp.xcore.folda 0 1
vcopy18 copy_drive18 copy_drain18 0.01
xcopy18 copy_drain18 copy_gate 0 copy_stack
ecopy19 copy_drive19 0 xdut.xamp.xcore.folda 0 1
vcopy19 copy_drive19 copy_drain19 0.005
xcopy19 copy_drain19 copy_gate 0 copy_stack
ecopy20 copy_drive20 0 xdut.xamp.xcore.folda 0 1
vcopy20 copy_drive20 copy_drain20 0
xcopy20 copy_drain20 copy_gate 0 copy_stack
ecopy21 copy_drive21 0 xdut.xamp.xcore.folda 0 1
vcopy21 copy_drive21 copy_drain21 -0.005
xcopy21 copy_drain21 copy_gate 0 copy_stack
ecopy22 copy_drive22 0 xdut.xamp.xcore.folda 0 1
vcopy22 copy_drive22 copy_drain22 -0.01
xcopy22 copy_drain22 copy_gate 0 copy_stack
ecopy23 copy_drive23 0 xdut.xamp.xcore.folda 0 1
vcopy23 copy_drive23 copy_drain23 -0.015
xcopy23 copy_drain23 copy_gate 0 copy_stack
ecopy24 copy_drive24 0 xdut.xamp.xcore.folda 0 1
vcopy24 copy_drive24 copy_drain24 -0.02
xcopy24 copy_drain24 copy_gate 0 copy_stack
ecopy25 copy_drive25 0 xdut.xamp.xcore.folda 0 1
vcopy25 copy_drive25 copy_drain25 -0.025
xcopy25 copy_drain25 copy_gate 0 copy_stack
ecopy26 copy_drive26 0 xdut.xamp.xcore.folda 0 1
vcopy26 copy_drive26 copy_drain26 -0.03
xcopy26 copy_drain26 copy_gate 0 copy_stack
ecopy27 copy_drive27 0 xdut.xamp.xcore.folda 0 1
vcopy27 copy_drive27 copy_drain27 -0.035
xcopy27 copy_drain27 copy_gate 0 copy_stack
ecopy28 copy_drive28 0 xdut.xamp.xcore.folda 0 1
vcopy28 copy_drive28 copy_drain28 -0.04
xcopy28 copy_drain28 copy_gate 0 copy_stack

.subckt copy_stack drain gate bulk
xs1 drain gate s1 bulk sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xs2 s1 gate s2 bulk sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xs3 s2 gate s3 bulk sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xs4 s3 gate s4 bulk sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xs5 s4 gate bulk bulk sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 ad=29 as=58 pd=201.16 ps=402.32
.ends copy_stack

* REFERENCE STACK COPIES
* The same edge for the bias generator's reference stack, from copies of its own devices gated from rref_top,
* with drains around V(left_stack). The temperature node carries the corner's temperature for 4 Ut.
* The reference copies below are written by benches/op_copies.py.
vref_copy_top ref_copy_top 0 0.6
xref_copy_top ref_copy_top ref_copy_gate 0 ref_copy_stack
eref_copy_gate ref_copy_gate 0 xdut.xamp.xbias.rref_top 0 1
eref_copy0 ref_copy_drive0 0 xdut.xamp.xbias.left_stack 0 1
vref_copy0 ref_copy_drive0 ref_copy_drain0 0.15
xref_copy0 ref_copy_drain0 ref_copy_gate 0 ref_copy_stack
eref_copy1 ref_copy_drive1 0 xdut.xamp.xbias.left_stack 0 1
vref_copy1 ref_copy_drive1 ref_copy_drain1 0.145
xref_copy1 ref_copy_drain1 ref_copy_gate 0 ref_copy_stack
eref_copy2 ref_copy_drive2 0 xdut.xamp.xbias.left_stack 0 1
vref_copy2 ref_copy_drive2 ref_copy_drain2 0.14
xref_copy2 ref_copy_drain2 ref_copy_gate 0 ref_copy_stack
eref_copy3 ref_copy_drive3 0 xdut.xamp.xbias.left_stack 0 1
vref_copy3 ref_copy_drive3 ref_copy_drain3 0.135
xref_copy3 ref_copy_drain3 ref_copy_gate 0 ref_copy_stack
eref_copy4 ref_copy_drive4 0 xdut.xamp.xbias.left_stack 0 1
vref_copy4 ref_copy_drive4 ref_copy_drain4 0.13
xref_copy4 ref_copy_drain4 ref_copy_gate 0 ref_copy_stack
eref_copy5 ref_copy_drive5 0 xdut.xamp.xbias.left_stack 0 1
vref_copy5 ref_copy_drive5 ref_copy_drain5 0.125
xref_copy5 ref_copy_drain5 ref_copy_gate 0 ref_copy_stack
eref_copy6 ref_copy_drive6 0 xdut.xamp.xbias.left_stack 0 1
vref_copy6 ref_copy_drive6 ref_copy_drain6 0.12
xref_copy6 ref_copy_drain6 ref_copy_gate 0 ref_copy_stack
eref_copy7 ref_copy_drive7 0 xdut.xamp.xbias.left_stack 0 1
vref_copy7 ref_copy_drive7 ref_copy_drain7 0.115
xref_copy7 ref_copy_drain7 ref_copy_gate 0 ref_copy_stack
eref_copy8 ref_copy_drive8 0 xdut.xamp.xbias.left_stack 0 1
vref_copy8 ref_copy_drive8 ref_copy_drain8 0.11
xref_copy8 ref_copy_drain8 ref_copy_gate 0 ref_copy_stack
eref_copy9 ref_copy_drive9 0 xdut.xamp.xbias.left_stack 0 1
vref_copy9 ref_copy_drive9 ref_copy_drain9 0.105
xref_copy9 ref_copy_drain9 ref_copy_gate 0 ref_copy_stack
eref_copy10 ref_copy_drive10 0 xdut.xamp.xbias.left_stack 0 1
vref_copy10 ref_copy_drive10 ref_copy_drain10 0.1
xref_copy10 ref_copy_drain10 ref_copy_gate 0 ref_copy_stack
eref_copy11 ref_copy_drive11 0 xdut.xamp.xbias.left_stack 0 1
vref_copy11 ref_copy_drive11 ref_copy_drain11 0.095
xref_copy11 ref_copy_drain11 ref_copy_gate 0 ref_copy_stack
eref_copy12 ref_copy_drive12 0 xdut.xamp.xbias.left_stack 0 1
vref_copy12 ref_copy_drive12 ref_copy_drain12 0.09
xref_copy12 ref_copy_drain12 ref_copy_gate 0 ref_copy_stack
eref_copy13 ref_copy_drive13 0 xdut.xamp.xbias.left_stack 0 1
vref_copy13 ref_copy_drive13 ref_copy_drain13 0.085
xref_copy13 ref_copy_drain13 ref_copy_gate 0 ref_copy_stack
eref_copy14 ref_copy_drive14 0 xdut.xamp.xbias.left_stack 0 1
vref_copy14 ref_copy_drive14 ref_copy_drain14 0.08
xref_copy14 ref_copy_drain14 ref_copy_gate 0 ref_copy_stack
eref_copy15 ref_copy_drive15 0 xdut.xamp.xbias.left_stack 0 1
vref_copy15 ref_copy_drive15 ref_copy_drain15 0.075
xref_copy15 ref_copy_drain15 ref_copy_gate 0 ref_copy_stack
eref_copy16 ref_copy_drive16 0 xdut.xamp.xbias.left_stack 0 1
vref_copy16 ref_copy_drive16 ref_copy_drain16 0.07
xref_copy16 ref_copy_drain16 ref_copy_gate 0 ref_copy_stack
eref_copy17 ref_copy_drive17 0 xdut.xamp.xbias.left_stack 0 1
vref_copy17 ref_copy_drive17 ref_copy_drain17 0.065
xref_copy17 ref_copy_drain17 ref_copy_gate 0 ref_copy_stack
eref_copy18 ref_copy_drive18 0 xdut.xamp.xbias.left_stack 0 1
vref_copy18 ref_copy_drive18 ref_copy_drain18 0.06
xref_copy18 ref_copy_drain18 ref_copy_gate 0 ref_copy_stack
eref_copy19 ref_copy_drive19 0 xdut.xamp.xbias.left_stack 0 1
vref_copy19 ref_copy_drive19 ref_copy_drain19 0.055
xref_copy19 ref_copy_drain19 ref_copy_gate 0 ref_copy_stack
eref_copy20 ref_copy_drive20 0 xdut.xamp.xbias.left_stack 0 1
vref_copy20 ref_copy_drive20 ref_copy_drain20 0.05
xref_copy20 ref_copy_drain20 ref_copy_gate 0 ref_copy_stack
eref_copy21 ref_copy_drive21 0 xdut.xamp.xbias.left_stack 0 1
vref_copy21 ref_copy_drive21 ref_copy_drain21 0.045
xref_copy21 ref_copy_drain21 ref_copy_gate 0 ref_copy_stack
eref_copy22 ref_copy_drive22 0 xdut.xamp.xbias.left_stack 0 1
vref_copy22 ref_copy_drive22 ref_copy_drain22 0.04
xref_copy22 ref_copy_drain22 ref_copy_gate 0 ref_copy_stack
eref_copy23 ref_copy_drive23 0 xdut.xamp.xbias.left_stack 0 1
vref_copy23 ref_copy_drive23 ref_copy_drain23 0.035
xref_copy23 ref_copy_drain23 ref_copy_gate 0 ref_copy_stack
eref_copy24 ref_copy_drive24 0 xdut.xamp.xbias.left_stack 0 1
vref_copy24 ref_copy_drive24 ref_copy_drain24 0.03
xref_copy24 ref_copy_drain24 ref_copy_gate 0 ref_copy_stack
eref_copy25 ref_copy_drive25 0 xdut.xamp.xbias.left_stack 0 1
vref_copy25 ref_copy_drive25 ref_copy_drain25 0.025
xref_copy25 ref_copy_drain25 ref_copy_gate 0 ref_copy_stack
eref_copy26 ref_copy_drive26 0 xdut.xamp.xbias.left_stack 0 1
vref_copy26 ref_copy_drive26 ref_copy_drain26 0.02
xref_copy26 ref_copy_drain26 ref_copy_gate 0 ref_copy_stack
eref_copy27 ref_copy_drive27 0 xdut.xamp.xbias.left_stack 0 1
vref_copy27 ref_copy_drive27 ref_copy_drain27 0.015
xref_copy27 ref_copy_drain27 ref_copy_gate 0 ref_copy_stack
eref_copy28 ref_copy_drive28 0 xdut.xamp.xbias.left_stack 0 1
vref_copy28 ref_copy_drive28 ref_copy_drain28 0.01
xref_copy28 ref_copy_drain28 ref_copy_gate 0 ref_copy_stack
eref_copy29 ref_copy_drive29 0 xdut.xamp.xbias.left_stack 0 1
vref_copy29 ref_copy_drive29 ref_copy_drain29 0.005
xref_copy29 ref_copy_drain29 ref_copy_gate 0 ref_copy_stack
eref_copy30 ref_copy_drive30 0 xdut.xamp.xbias.left_stack 0 1
vref_copy30 ref_copy_drive30 ref_copy_drain30 0
xref_copy30 ref_copy_drain30 ref_copy_gate 0 ref_copy_stack
eref_copy31 ref_copy_drive31 0 xdut.xamp.xbias.left_stack 0 1
vref_copy31 ref_copy_drive31 ref_copy_drain31 -0.005
xref_copy31 ref_copy_drain31 ref_copy_gate 0 ref_copy_stack
eref_copy32 ref_copy_drive32 0 xdut.xamp.xbias.left_stack 0 1
vref_copy32 ref_copy_drive32 ref_copy_drain32 -0.01
xref_copy32 ref_copy_drain32 ref_copy_gate 0 ref_copy_stack
eref_copy33 ref_copy_drive33 0 xdut.xamp.xbias.left_stack 0 1
vref_copy33 ref_copy_drive33 ref_copy_drain33 -0.015
xref_copy33 ref_copy_drain33 ref_copy_gate 0 ref_copy_stack
eref_copy34 ref_copy_drive34 0 xdut.xamp.xbias.left_stack 0 1
vref_copy34 ref_copy_drive34 ref_copy_drain34 -0.02
xref_copy34 ref_copy_drain34 ref_copy_gate 0 ref_copy_stack
eref_copy35 ref_copy_drive35 0 xdut.xamp.xbias.left_stack 0 1
vref_copy35 ref_copy_drive35 ref_copy_drain35 -0.025
xref_copy35 ref_copy_drain35 ref_copy_gate 0 ref_copy_stack
eref_copy36 ref_copy_drive36 0 xdut.xamp.xbias.left_stack 0 1
vref_copy36 ref_copy_drive36 ref_copy_drain36 -0.03
xref_copy36 ref_copy_drain36 ref_copy_gate 0 ref_copy_stack
eref_copy37 ref_copy_drive37 0 xdut.xamp.xbias.left_stack 0 1
vref_copy37 ref_copy_drive37 ref_copy_drain37 -0.035
xref_copy37 ref_copy_drain37 ref_copy_gate 0 ref_copy_stack
eref_copy38 ref_copy_drive38 0 xdut.xamp.xbias.left_stack 0 1
vref_copy38 ref_copy_drive38 ref_copy_drain38 -0.04
xref_copy38 ref_copy_drain38 ref_copy_gate 0 ref_copy_stack
eref_copy39 ref_copy_drive39 0 xdut.xamp.xbias.left_stack 0 1
vref_copy39 ref_copy_drive39 ref_copy_drain39 -0.045
xref_copy39 ref_copy_drain39 ref_copy_gate 0 ref_copy_stack
eref_copy40 ref_copy_drive40 0 xdut.xamp.xbias.left_stack 0 1
vref_copy40 ref_copy_drive40 ref_copy_drain40 -0.05
xref_copy40 ref_copy_drain40 ref_copy_gate 0 ref_copy_stack
eref_copy41 ref_copy_drive41 0 xdut.xamp.xbias.left_stack 0 1
vref_copy41 ref_copy_drive41 ref_copy_drain41 -0.055
xref_copy41 ref_copy_drain41 ref_copy_gate 0 ref_copy_stack
eref_copy42 ref_copy_drive42 0 xdut.xamp.xbias.left_stack 0 1
vref_copy42 ref_copy_drive42 ref_copy_drain42 -0.06
xref_copy42 ref_copy_drain42 ref_copy_gate 0 ref_copy_stack
.subckt ref_copy_stack drain gate bulk
xs1 drain gate s1 bulk sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18
xs2 s1 gate s2 bulk sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18
xs3 s2 gate s3 bulk sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18
xs4 s3 gate s4 bulk sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18
xs5 s4 gate bulk bulk sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18
.ends ref_copy_stack
btemperature temperature 0 v = temper


.control
* The offset and supply benches confirm this operating point from a transient after a supply ramp.
op
echo "device vds(V) vdsat(V) margin(V) id(uA) gm(uS)"
let worst_margin = 10
foreach device xcore.xgm.xta1 xcore.xgm.xca1 xcore.xgm.xa1 xcore.xgm.xa2 xcore.xgm.xtb1 xcore.xgm.xcb1 xcore.xgm.xb1 xcore.xgm.xb2 xcore.xfc.xma xcore.xfc.xca xcore.xfc.xmb xcore.xfc.xcb xcore.xfc.xrp xout.xop xout.xfp xout.xp1 xout.xp2 xout.xns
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
foreach device xcore.xfc.xna xcore.xfc.xnb xcore.xfc.xrn xout.xon xout.xfn xout.xn1 xout.xn2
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

* Stack tops, printed only
foreach device xcore.xfc.xsa1 xcore.xfc.xsb1 xout.xps1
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
end

* Bias generator and output stage cuts, printed only
* The reference stack is judged by its edge below. The other stacks run at or below the fold sink density,
* and the start-up and shutdown devices sit in triode or off by design. The output stage's series cuts sit
* in triode too, so their vds is the drop across each.
foreach device xbias.xtail_left xbias.xcasc_left xbias.xtail_right xbias.xcasc_right xbias.xtail_vbn xbias.xcasc_vbn xbias.xtail_vbnc xbias.xcasc_vbnc xbias.xdiode_vbpc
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
end
foreach device xbias.xcasc_left_n xbias.xcasc_right_n xbias.xcasc_vbn_n xbias.xdiode_vbnc xbias.xcasc_vbpc_n xbias.xstack_left1 xbias.xstack_right1 xbias.xstack_vbn1 xbias.xreplica1 xbias.xstack_vbpc1 xbias.xsense xbias.xleg_vbp xbias.xleg_vbpc xbias.xleg_return xbias.xstart_off xbias.xsdn_n xbias.xoff_vbn xbias.xoff_vbnc xout.xcut_fp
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
end
foreach device xbias.xpullup_cut xbias.xpullup1 xbias.xpullup2 xbias.xpullup3 xbias.xpullup4 xbias.xsdn_p xbias.xoff_vbp xbias.xoff_vbpc xout.xcut_op xout.xcut_ns
  set instance = @m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8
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
end

* Nodes
let folda = v(xdut.xamp.xcore.folda)
let foldb = v(xdut.xamp.xcore.foldb)
let gp = v(xdut.xamp.gp)
let gn = v(xdut.xamp.gn)
let vcp = v(xdut.xamp.vcp)
let vcn = v(xdut.xamp.vcn)
let dp_gp = v(xdut.xamp.xcore.xfc.dp) - v(xdut.xamp.gp)
let dn_gn = v(xdut.xamp.xcore.xfc.dn) - v(xdut.xamp.gn)
echo "node folda $&folda"
echo "node foldb $&foldb"
echo "node gp $&gp"
echo "node gn $&gn"
echo "node vcp $&vcp"
echo "node vcn $&vcn"
echo "node dp-gp $&dp_gp"
echo "node dn-gn $&dn_gn"

* Class-AB pair and its replica
let iq_out_ua = abs(@m.xdut.xamp.xout.xon.msky130_fd_pr__nfet_01v8[id]) * 1e6
let replica_p_ua = abs(@m.xdut.xamp.xcore.xfc.xrp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let replica_n_ua = abs(@m.xdut.xamp.xcore.xfc.xrn.msky130_fd_pr__nfet_01v8[id]) * 1e6
let floating_p_ua = abs(@m.xdut.xamp.xout.xfp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let floating_n_ua = abs(@m.xdut.xamp.xout.xfn.msky130_fd_pr__nfet_01v8[id]) * 1e6
let dn_gn_mv = dn_gn * 1000
* Stack edge from the copies
* No crossing inside the window leaves sink_edge undefined, and the run fails.
let copy_full = -i(vcopy_top)
let previous_ratio = 0
let previous_offset = 0
let offset = -0.1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  let ratio = i(vcopy$index) / copy_full
  if ratio >= 0.99
    if previous_ratio < 0.99
      if $index > 0
        let sink_edge = folda + previous_offset + (offset - previous_offset) * (0.99 - previous_ratio) / (ratio - previous_ratio)
      end
    end
  end
  let previous_ratio = ratio
  let previous_offset = offset
  let offset = offset + 0.005
end
let fold_margin = min(folda, foldb) - sink_edge
let vcp_margin = vcp - sink_edge
let worst_margin = min(worst_margin, min(fold_margin, vcp_margin))
let fold_margin_mv = fold_margin * 1000
let vcp_margin_mv = vcp_margin * 1000
let worst_margin_mv = worst_margin * 1000
echo "sink_edge = $&sink_edge"
echo "fold_margin_mv = $&fold_margin_mv"
echo "vcp_margin_mv = $&vcp_margin_mv"
echo "worst_margin_mv = $&worst_margin_mv"
echo "iq_out_ua = $&iq_out_ua"
echo "v_folda = $&folda"
echo "replica_p_ua = $&replica_p_ua"
echo "replica_n_ua = $&replica_n_ua"
echo "floating_p_ua = $&floating_p_ua"
echo "floating_n_ua = $&floating_n_ua"
* Bias margins
* No crossing inside the window leaves ref_stack_edge undefined, and the run fails.
let ref_current_ua = abs(@m.xdut.xamp.xbias.xcasc_left_n.msky130_fd_pr__nfet_01v8[id]) * 1e6
let casc_right_vds = abs(@m.xdut.xamp.xbias.xcasc_right.msky130_fd_pr__pfet_01v8_lvt[vds])
* The bias figures below are written by benches/op_copies.py.
let left_stack = v(xdut.xamp.xbias.left_stack)
let ref_copy_full = -i(vref_copy_top)
let previous_ratio = 0
let previous_offset = 0
let offset = -0.15
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42
  let ratio = i(vref_copy$index) / ref_copy_full
  if ratio >= 0.99
    if previous_ratio < 0.99
      if $index > 0
        let ref_stack_edge = left_stack + previous_offset + (offset - previous_offset) * (0.99 - previous_ratio) / (ratio - previous_ratio)
      end
    end
  end
  let previous_ratio = ratio
  let previous_offset = offset
  let offset = offset + 0.005
end
let four_ut_mv = 4000 * boltz * (v(temperature) - kelvin) / echarge
* A bias left in its zero-current state still shows an edge from leakage, so it gets no margins.
if ref_copy_full > 1e-7
  let ref_stack_margin_mv = (left_stack - ref_stack_edge) * 1000
  let casc_right_margin_mv = casc_right_vds * 1000 - four_ut_mv
end
echo "ref_current_ua = $&ref_current_ua"
echo "ref_stack_edge = $&ref_stack_edge"
echo "ref_stack_margin_mv = $&ref_stack_margin_mv"
echo "four_ut_mv = $&four_ut_mv"
echo "casc_right_margin_mv = $&casc_right_margin_mv"
echo "dn_gn_mv = $&dn_gn_mv"
.endc
.end
