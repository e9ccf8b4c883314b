* bias: reference stack and diode-side cascode margins of the bias generator, inputs at 0.5 V
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 0.5
vinn inns 0 0.5
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

* REFERENCE STACK COPIES
* Copies of the reference stack, gated from rref_top, sit at 0.6 V and at V(left_stack) - 150 mV to
* V(left_stack) + 60 mV. The drain voltage at which a copy gives 99 % of the current at 0.6 V is the stack's
* edge. The temperature node carries the corner's temperature for 4 Ut.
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
op
let casc_right_vds = v(xdut.xamp.xbias.right_tail) - v(xdut.xamp.vbp)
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
echo "ref_stack_edge = $&ref_stack_edge"
echo "four_ut_mv = $&four_ut_mv"
echo "ref_stack_margin_mv = $&ref_stack_margin_mv"
echo "casc_right_margin_mv = $&casc_right_margin_mv"
.endc
.end
