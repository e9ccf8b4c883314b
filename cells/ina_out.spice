.subckt ina_out VDD VSS GP GN OUT VBP VBN VCP VCN SDN SDNB

* OUTPUT DEVICES
xop OUT GP op_s VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16  $ about 6 uA at tt, sized so both translinear loops agree on the floating pair split
xon OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ V(GN) >= 0.55 V at ff

* FLOATING PAIR
xfp fp_d VCP GP VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=8 ad=69.6 as=139.2 pd=482.32 ps=964.64  $ 1 uA, weak inversion keeps VDD - VCP small
xfn GP VCN GN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 1 uA

* PMOS TRANSLINEAR STACK
* xp1 is a half-width copy of the mirror device in ina_fc at the same current density, and xp2 equals xfp.
* The loop then holds V(GP) at the mirror diode voltage, so the replica pair in ina_fc sees what xfp sees.
xp1 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xp2 VCP VCP p1 VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=8 ad=69.6 as=139.2 pd=482.32 ps=964.64
xps1 VCP VBN ps1 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 1 uA, same stack as the fold sinks
xps2 ps1 VBN ps2 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xps3 ps2 VBN ps3 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xps4 ps3 VBN ps4 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xps5 ps4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* NMOS TRANSLINEAR STACK
xn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ xon scaled down by 5
xn2 VCN VCN n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xns VCN VBP ns_s VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32  $ 1 uA at tail density

* MILLER COMPENSATION
* Both 5 pF halves of Cc sit on GN, which stays a fixed gate-source voltage above VSS. The class-AB loop
* holds VDD - V(GP), so GP follows VDD: a half on GP would make the first stage supply j omega Cc vdd and
* set the supply rejection: 56.4 dB at 1 kHz at ss_cold_lowbias, against 83.0 dB with both halves on GN.
* GP moves with GN through the floating pair, so the loop still sees the full 10 pF.
xc1 GN OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
xc2 GN OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* SHUTDOWN
* The floating pair's gates are tied too, because a floating VCP or VCN would let the pair conduct with
* the whole supply across it once GP and GN sit at the rails.
xoff_gp GP SDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_gn GN SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcp VCP SDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcn VCN SDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Series cuts
* At 70 C the low-threshold devices leak with Vgs = 0, and xfp would then hold the whole supply from GP to
* GN. Each path is cut by a regular-threshold switch. xfp's cut sits at its drain, because its source at
* GP is only 0.91 V above VSS at sf_cold, where a pfet gated from VSS barely turns on.
xcut_op op_s SDN VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=8 ad=29 as=58 pd=202.32 ps=404.64  $ under 1 mV at the output's quiescent current
xcut_fp fp_d SDNB GN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcut_ns ns_s SDN VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

.ends ina_out
