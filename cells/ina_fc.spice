.subckt ina_fc VDD VSS FOLDA FOLDB GP GN VBP VBPC VBN VBNC VCP VCN REF

* Every device is drawn as two-finger units (source, drain, source), as in ina_gm. The sinks have 25 um
* fingers, so that no drain lies more than 15 um from a tap.

* FOLD SINKS
* Each sink is five L = 20 um devices in series, because the kit has no longer bin. The long channel keeps
* the sink in strong inversion, so its flicker and thermal noise reach the input scaled down by gm_sink / Gm.
xsa1 FOLDA VBN sa1 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64  $ 7 uA, 20,000 um2 a stack
xsa2 sa1 VBN sa2 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsa3 sa2 VBN sa3 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsa4 sa3 VBN sa4 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsa5 sa4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsb1 FOLDB VBN sb1 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsb2 sb1 VBN sb2 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsb3 sb2 VBN sb3 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsb4 sb3 VBN sb4 VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64
xsb5 sb4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 nf=8 ad=29 as=58 pd=202.32 ps=404.64

* NMOS CASCODES
xna GN VBNC FOLDA VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ weak inversion, low Vdsat above the fold
xnb dn VBNC FOLDB VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* REPLICA FLOATING PAIR
xrp dn VCP dp VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=8 ad=69.6 as=139.2 pd=482.32 ps=964.64  $ copy of the class-AB pair in ina_out
xrn dp VCN dn VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS CASCODE MIRROR
* The diode is on the FOLDB branch, so a rise on INP pulls GP and GN down.
xmb mb dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=10 nf=4 ad=29 as=58 pd=201.16 ps=402.32  $ denser than the tails, so its |Vgs| leaves the cascode room at fs_hot
xcb dp VBPC mb VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=4 ad=17.4 as=34.8 pd=121.16 ps=242.32
xma ma dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=10 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xca GP VBPC ma VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=4 ad=17.4 as=34.8 pd=121.16 ps=242.32

* GROUND CANCELLATION
* Cc sits on GN, which xon holds a fixed Vgs above VSS, so ground bounce drives j omega Cc v(VSS) into the
* fold's output branch. A copy of Cc from FOLDB to the quiet REF draws the same current from the diode
* branch, and the mirror cancels the two. FOLDB is the cascode's source, about 17 kOhm at tt, so 10 pF puts
* the mirror pole near 1 MHz, far above the loop's crossover.
xcr1 FOLDB REF sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, as each half of Cc
xcr2 FOLDB REF sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

.ends ina_fc
