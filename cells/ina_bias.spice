.subckt ina_bias VDD VSS VBP VBPC VBN VBNC SDN SDNB

* CORE
* The resistor sits between the two stack gates instead of under the wide stack, so both of
* its ends are internal nodes and the reference current can be read from rref_top and rref_bot.

* Resistor side
* The unit stack runs at twice the fold sink density, so its 99 % edge lies above V(FOLD). Its cascode is
* wide enough to hold left_stack clear of that edge at every corner.
xtail_left left_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32 $ mirror unit, 1 uA at the density of the VBP loads
xcasc_left rref_top VBPC left_tail VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ cascode unit, density of the VBPC loads
xrref1 rref_top rref_1 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 13 units, about 129 kOhm at tt
xrref2 rref_1 rref_2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref3 rref_2 rref_3 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref4 rref_3 rref_4 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref5 rref_4 rref_5 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref6 rref_5 rref_6 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref7 rref_6 rref_7 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref8 rref_7 rref_8 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref9 rref_8 rref_9 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref10 rref_9 rref_10 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref11 rref_10 rref_11 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref12 rref_11 rref_12 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xrref13 rref_12 rref_bot VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit
xcasc_left_n rref_bot VBNC left_stack VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=17.4 pd=61.74 ps=123.48 $ six cascode units wide, lifts left_stack about 60 mV above V(FOLD)
xstack_left1 left_stack rref_top stack_left_4 VSS sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 $ unit stack, gate one IR drop above the wide stack
xstack_left2 stack_left_4 rref_top stack_left_3 VSS sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 $ stack unit
xstack_left3 stack_left_3 rref_top stack_left_2 VSS sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 $ stack unit
xstack_left4 stack_left_2 rref_top stack_left_1 VSS sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 $ stack unit
xstack_left5 stack_left_1 rref_top VSS VSS sky130_fd_pr__nfet_01v8 w=14.3 l=20 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 $ stack unit

* VBP diode side
* The cascode and the tail share VDD - VBP. The cascode runs at twice the unit density, so it keeps 4 Ut
* and about 30 mV at fs_hot, where |Vt| is lowest. The tail then sits about 30 mV lower than the other tails,
* and the wide stack is trimmed for the mirror error that this leaves.
xtail_right right_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32 $ mirror unit
xcasc_right VBP VBPC right_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ half a cascode unit, for a larger Vsg
xcasc_right_n VBP VBNC right_stack VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit
xstack_right1 right_stack rref_bot stack_right_4 VSS sky130_fd_pr__nfet_01v8 w=52.5 l=20 nf=2 ad=7.6125 as=15.225 pd=53.08 ps=106.16 $ 3.67 times the unit stack, trims the current to 1.0 uA at tt
xstack_right2 stack_right_4 rref_bot stack_right_3 VSS sky130_fd_pr__nfet_01v8 w=52.5 l=20 nf=2 ad=7.6125 as=15.225 pd=53.08 ps=106.16 $ stack unit
xstack_right3 stack_right_3 rref_bot stack_right_2 VSS sky130_fd_pr__nfet_01v8 w=52.5 l=20 nf=2 ad=7.6125 as=15.225 pd=53.08 ps=106.16 $ stack unit
xstack_right4 stack_right_2 rref_bot stack_right_1 VSS sky130_fd_pr__nfet_01v8 w=52.5 l=20 nf=2 ad=7.6125 as=15.225 pd=53.08 ps=106.16 $ stack unit
xstack_right5 stack_right_1 rref_bot VSS VSS sky130_fd_pr__nfet_01v8 w=52.5 l=20 nf=2 ad=7.6125 as=15.225 pd=53.08 ps=106.16 $ stack unit

* VBN OUTPUT

xtail_vbn vbn_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32 $ mirror unit
xcasc_vbn VBN VBPC vbn_tail VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ cascode unit
xcasc_vbn_n VBN VBNC vbn_stack VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit, holds the replica at the FOLD voltage
xstack_vbn1 vbn_stack VBN stack_vbn_4 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ W=200 sinks scaled down to 1 uA
xstack_vbn2 stack_vbn_4 VBN stack_vbn_3 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbn3 stack_vbn_3 VBN stack_vbn_2 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbn4 stack_vbn_2 VBN stack_vbn_1 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbn5 stack_vbn_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit

* VBNC OUTPUT

xtail_vbnc vbnc_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32 $ mirror unit
xcasc_vbnc VBNC VBPC vbnc_tail VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ cascode unit
* The replica stack runs at 95 % of the fold sink density, so it sits just inside triode at a fixed share of
* the sink's saturation voltage. The diode above it is eight times denser than the fold cascodes, which puts
* V(FOLD) a few Ut above the replica's drain.
xdiode_vbnc VBNC VBNC vbnc_replica VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the step above the stack edge
xreplica1 vbnc_replica VBN replica_4 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 28.6 would be the sink density at 1 uA
xreplica2 replica_4 VBN replica_3 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xreplica3 replica_3 VBN replica_2 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xreplica4 replica_2 VBN replica_1 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xreplica5 replica_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* VBPC OUTPUT

xdiode_vbpc VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ sets the tail and mirror Vsd near 0.13 V, between the sf_cold tail stack and the fs_hot mirror
xcasc_vbpc_n VBPC VBNC vbpc_stack VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit
xstack_vbpc1 vbpc_stack VBN stack_vbpc_4 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ mirror unit
xstack_vbpc2 stack_vbpc_4 VBN stack_vbpc_3 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbpc3 stack_vbpc_3 VBN stack_vbpc_2 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbpc4 stack_vbpc_2 VBN stack_vbpc_1 VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit
xstack_vbpc5 stack_vbpc_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 nf=1 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ stack unit

* START-UP

* Bias sense
xpullup_cut pullup_top SDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-up chain in shutdown
xpullup1 pullup_1 VSS pullup_top VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ regular threshold and 80 um of length hold the standing current near 0.2 uA; the 0.42 um bin fails the model check at ss
xpullup2 pullup_2 VSS pullup_1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ pull-up unit
xpullup3 pullup_3 VSS pullup_2 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ pull-up unit
xpullup4 start VSS pullup_3 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ pull-up unit
xsense start VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks several times the pull-up current once the bias runs

* Leg
* Both VBP and VBPC are pulled down. With VBP alone the cascodes see VBPC near VDD and stay
* off, and the leg then holds VBP at ground for good.
xleg_vbp VBP start leg_top VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small switch, the leg resistor limits the kick
xleg_vbpc VBPC start leg_top VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small switch
xleg leg_top leg_bot VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ reference unit, so the leg current reads against rref
xleg_return leg_bot start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps leg_bot off VSS for the readout

xstart_off start SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the leg off in shutdown

* SHUTDOWN
* Every bias line is tied to its off rail, so every mirror in the amplifier stops. SDNB feeds the output
* stage and the divider too.
xsdn_p SDNB SDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, long channel for low leakage
xsdn_n SDNB SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbp VBP SDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbpc VBPC SDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbn VBN SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbnc VBNC SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ina_bias
