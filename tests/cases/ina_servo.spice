* Stand-in for the servo benches. OUT - REF is {gain} times the input difference through a first-order
* high-pass at {corner_hz}, plus {offset} V, plus {supply} times VDD - VSS and {ground} times VSS. The input
* difference is taken across {rnoise} Ohm, whose noise is the only noise in the stand-in. The buffer's nodes
* x and vs follow REF, vs through a series RLC low-pass of quality {quality} at 1 MHz. The servo draws
* 255 uA from VSERVO through eight level-1 pfet diodes.
.param inductance = 1m
.param capacitance = {1 / (inductance * (6.283185307179586 * 1meg) ** 2)}
.model standin_p pmos level=1 vto=-0.5 kp=1e-4

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b standin_p w=10u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b standin_p w=10u l=1u
.ends sky130_fd_pr__pfet_01v8

.subckt ina VDD VSS INP INN REF OUT SDN SERVO
xamp VDD VSS INP INN REF OUT OUT SDN SERVO VDD ina_amp
.ends ina

.subckt ina_amp VDD VSS INP INN REF OUT DRIVE SDN SERVO VSERVO
rnoise INP sense {rnoise}
edrive amplified REF sense INN {gain}
chp amplified hp {1 / (6.283185307179586 * corner_hz * 1meg)}
rhp hp REF 1meg noisy=0
bout OUT REF v = v(hp, REF) + {offset} + {supply} * v(VDD, VSS) + {ground} * v(VSS)
xservo VSERVO VSS REF ina_servo
.ends ina_amp

.subckt ina_servo VDD VSS REF
ex x 0 REF 0 1
rbuffer x buffer_l {sqrt(inductance / capacitance) / quality} noisy=0
lbuffer buffer_l vs {inductance}
cbuffer vs 0 {capacitance}
xbias_p1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt
i1 d1 VSS 1u
xbuffer_tail d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt
i2 d2 VSS 2u
xbuffer_source d3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt
i3 d3 VSS 4u
xload_ref d4 d4 VDD VDD sky130_fd_pr__pfet_01v8
i4 d4 VSS 8u
xload_sense d5 d5 VDD VDD sky130_fd_pr__pfet_01v8
i5 d5 VSS 16u
xsource d6 d6 VDD VDD sky130_fd_pr__pfet_01v8
i6 d6 VSS 32u
xcopy d7 d7 VDD VDD sky130_fd_pr__pfet_01v8
i7 d7 VSS 64u
xservo_p d8 d8 VDD VDD sky130_fd_pr__pfet_01v8
i8 d8 VSS 128u
.ends ina_servo
