.subckt ina_servo VDD VSS OUT REF FOOT REFB VBP VBPC SERVO

* BIAS
* The stack runs at 1/640 of the VBP unit's W/L, and the diode divides by 20 again, so the tail carries
* about 115 pA at tt and follows the constant-gm bias over the corners.
xbias_p1 bias_p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4 nA at tt, 1.8 to 3.5 nA over the corners
xbias_p2 bias_p2 VBP bias_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p3 bias_p3 VBP bias_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p4 bias_n VBP bias_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=20 ad=2.9 as=5.8 pd=25.8 ps=51.6  $ 20 unit fingers

* TRANSCONDUCTOR
* Both branches are mirrored down by 16 onto X, so the output carries (I_ref - I_sense) / 16 and the
* transconductance seen from OUT is about 110 pS at tt. The mirrors are regular-threshold pfets, because a
* low-threshold one leaks 56 pA/um with no gate drive at ff and 70 C.
* Their unit finger is 0.84 um wide, because the kit's ss bin for 1 um fingers at L = 8 um and over has a
* negative Pclm, which BSIM's parameter check rejects.
xtail tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit finger
xin_ref drain_ref REF tail VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 100 um2 for offset and flicker
xin_sense drain_sense sense tail VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xload_ref drain_ref drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=3.8976 pd=18.08 ps=36.16  $ 16 unit fingers
xload_sense drain_sense drain_sense VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=3.8976 pd=18.08 ps=36.16
xsource x drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=10 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcopy flip drain_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=10 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflip flip flip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink x flip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR
* The capacitor returns to REF, not to FOOT, because FOOT floats in shutdown and X must keep its charge.
* Every fF from X to a supply carries that supply onto REFB at Cp / 3 C, and the drawn block has about 75 fF,
* so the integrator is 200 pF, drawn as one plate because the plate's edge couples to the substrate too.
xci x REF sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2  $ 200 pF

* BUFFER
* A two-stage follower copies X onto VS and drives the attenuator. A source follower would shift VS by a
* |Vgs| of up to 0.46 V at sf_cold and leave no room below REF, and the buffer's loop gain holds VS to X
* against either rail far above the servo corner. The input pair has a well of its own on the tail, because
* its gate-to-well capacitance in weak inversion would tie X to VDD. The pair's cascodes take their gates
* from the tail through a dense diode, so the pair's drains follow X and not the mirror, which follows VSS.
* Cc returns to the cascode's source for the same reason: on the drive's gate it would make the first stage
* supply j omega Cc v(VSS).
xbuffer_tail buffer_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=10 nf=4 ad=9.28 as=18.56 pd=65.16 ps=130.32  $ 0.4 uA, no cascode: with X at 0.9 V at sf_cold it keeps only 0.1 V
xbuffer_in in_drain x buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32  $ 640 um2 for flicker
xbuffer_fb fb_drain vs buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32
xbuffer_in_cascode stage cbias in_drain buffer_tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=58 pd=201.16 ps=402.32  $ sparse, a low |Vgs| under the diode's
xbuffer_fb_cascode mirror cbias fb_drain buffer_tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=58 pd=201.16 ps=402.32
xbuffer_shift1 shift cbias buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 80 times the cascode's density, so the pair keeps about 0.15 V
xbuffer_shift2 cbias cbias shift buffer_tail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_shift_sink cbias bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 nf=8 ad=1.16 as=2.32 pd=10.32 ps=20.64  $ eight unit fingers, about 1 nA
xbuffer_mirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 400 um2 and a low gm against the pair, for flicker
xbuffer_load stage mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xbuffer_source drive_c VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=10 nf=8 ad=18.56 as=37.12 pd=130.32 ps=260.64  $ 0.8 uA, above the attenuator's 0.33 uA at ss_cold_lowbias
xbuffer_cascode vs VBPC drive_c VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=18.56 pd=65.16 ps=130.32
xbuffer_drive vs stage VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ low threshold for headroom at fs_hot, and small so its gate adds little to the second pole
xbuffer_cc in_drain vs sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF, for the 1.6 pF that the drawn well puts on buffer_tail

* ATTENUATOR
* REFB moves a third of VS against FOOT, so a DC difference d between the inputs needs 3 d on VS and on
* X, 0.3 V at 100 mV. At a quarter, -100 mV needed VS at 1.1 V, above the swing of the buffer, whose tail
* ran out of headroom at ss_cold_lowbias, and the servo's range ended near -90 mV. The 133 kOhm seen from REFB
* adds about 1 uVrms from 0.5 to 500 Hz. The units sit in a well on REF, so that their capacitance to the
* substrate does not carry VSS onto REFB.
xatt1 vs att1 REF sky130_fd_pr__res_high_po w=1.41 l=214.6  $ 50 kOhm units of the divider
xatt2 att1 att2 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt3 att2 att3 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt4 att3 att4 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt5 att4 att5 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt6 att5 att6 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt7 att6 att7 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt8 att7 connect REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt9 REFB att9 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt10 att9 att10 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt11 att10 att11 REF sky130_fd_pr__res_high_po w=1.41 l=214.6
xatt12 att11 FOOT REF sky130_fd_pr__res_high_po w=1.41 l=214.6

* MODE SWITCHES
* With SERVO low, REFB sits on FOOT and the transconductor senses VS, so the loop holds VS near REF, off it
* by the transconductor's offset, and raising SERVO steps OUT by ten thirds of that offset. The attenuator is
* cut from REFB as well, because any current through the hold switch, whose gate follows VDD, would carry VDD
* onto REFB through its resistance.
xservo_p servob SERVO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xservo_n servob SERVO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold REFB servob FOOT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32  $ 200 to 700 Ohm, against 133 kOhm of attenuator
xconnect_n connect SERVO REFB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32  $ 60 to 110 Ohm, so the attenuator current turns little of the gate's swing into a voltage on REFB
xconnect_p connect servob REFB VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
xsense_n sense SERVO OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p sense servob OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n sense servob vs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p sense SERVO vs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ina_servo
