.subckt ina_gm VDD INP INN FB REF FOLDA FOLDB VBP VBPC

* Every device is drawn as two-finger units (source, drain, source), so the junction areas below count one
* drain strip and two source strips a unit.

* PAIR A TAILS
xta1 ta1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=8 ad=58 as=116 pd=402.32 ps=804.64  $ 4000 um2 for flicker, W/L 40 keeps Vdsat near 0.1 V
xca1 sa1 VBPC ta1 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=4 ad=29 as=58 pd=201.16 ps=402.32  $ long, so the tail current barely follows the input CM
xta2 ta2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=8 ad=58 as=116 pd=402.32 ps=804.64
xca2 sa2 VBPC ta2 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=4 ad=29 as=58 pd=201.16 ps=402.32

* PAIR A
xa1 FOLDA INP sa1 wella sky130_fd_pr__pfet_01v8_lvt w=500 l=8 nf=8 ad=72.5 as=145 pd=502.32 ps=1004.64  $ 4000 um2 for flicker and matching, and L = 8 raises |Vgs| so pair A clears the fold at fs_hot
xa2 FOLDB INN sa2 wella sky130_fd_pr__pfet_01v8_lvt w=500 l=8 nf=8 ad=72.5 as=145 pd=502.32 ps=1004.64
xra1 sa1 wella wella sky130_fd_pr__res_high_po w=1.41 l=42  $ 10 kOhm half, gm Rdeg / 2 near 0.5
xra2 wella sa2 wella sky130_fd_pr__res_high_po w=1.41 l=42

* PAIR B TAILS
xtb1 tb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=8 ad=58 as=116 pd=402.32 ps=804.64
xcb1 sb1 VBPC tb1 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xtb2 tb2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=8 ad=58 as=116 pd=402.32 ps=804.64
xcb2 sb2 VBPC tb2 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=4 ad=29 as=58 pd=201.16 ps=402.32

* PAIR B
xb1 FOLDB FB sb1 wellb sky130_fd_pr__pfet_01v8_lvt w=500 l=8 nf=8 ad=72.5 as=145 pd=502.32 ps=1004.64
xb2 FOLDA REF sb2 wellb sky130_fd_pr__pfet_01v8_lvt w=500 l=8 nf=8 ad=72.5 as=145 pd=502.32 ps=1004.64
xrb1 sb1 wellb wellb sky130_fd_pr__res_high_po w=1.41 l=42
xrb2 wellb sb2 wellb sky130_fd_pr__res_high_po w=1.41 l=42

.ends ina_gm
