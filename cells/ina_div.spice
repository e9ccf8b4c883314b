.subckt ina_div OUT FB FOOT REF VSS SDNB
* 50 kOhm units (w 1.41, l 214.6, a width the kit draws), large enough that their mismatch adds about 0.12 % sigma to the gain, and 0.9 Ru of thermal noise is about 0.6 uVrms at the input
xr1 OUT r1 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr9 r8 FB VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr10 FB FOOT VSS sky130_fd_pr__res_high_po w=1.41 l=214.6

* SHUTDOWN
* The switch opens the divider at its foot, so REF feeds no load on OUT. Pair B senses FOOT, not REF, so
* the switch's resistance only adds Rsw / 10 Ru to the gain (about 0.02 % at 200 um). With one side held on
* REF and no signal across it, the switch neither distorts nor brings its gate's coupling from VDD onto FB.
* REF is on the drain, the smaller diffusion.
xon_div REF SDNB FOOT VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=8 ad=29 as=58 pd=202.32 ps=404.64

* DUMMIES
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xrd3 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xrd4 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
.ends ina_div
