.subckt ina_div OUT FB REF VSS SDNB
* 50 kOhm units (w 1.41, l 214.6, a width the kit draws), large enough that their mismatch adds about 0.12 % sigma to the gain, and 0.9 Ru of thermal noise is about 0.6 uVrms at the input
xr1 OUT r1 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xr10 FB REF VSS sky130_fd_pr__res_high_po w=1.41 l=214.6

* SHUTDOWN
* The switch opens the divider, so REF feeds no load on OUT. It sits in the upper arm near FB, where its
* gate has about 1 V of drive, and its resistance raises the gain by Rsw / Ru, about 0.05 %.
xon_div r9 SDNB FB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DUMMIES
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=214.6
.ends ina_div
