.subckt ina VDD VSS INP INN REF OUT SDN SERVO
xamp VDD VSS INP INN REF OUT OUT SDN SERVO VDD ina_amp
.ends ina

* The output-stage drains (DRIVE) and the feedback and load node (OUT) are separate ports here, so that the
* loop bench can probe between them, and so are the servo's supply (VSERVO) and VDD, so that the servo bench
* can read the servo's own current. ina ties each pair together.
.subckt ina_amp VDD VSS INP INN REF OUT DRIVE SDN SERVO VSERVO
xbias VDD VSS vbp vbpc vbn vbnc SDN sdnb ina_bias
xcore VDD VSS INP INN fb refb foot gp gn vbp vbpc vbn vbnc vcp vcn ina_core
xout VDD VSS gp gn DRIVE vbp vbn vcp vcn SDN sdnb ina_out
xdiv OUT fb foot REF VSS sdnb ina_div
xservo VSERVO VSS OUT REF foot refb vbp vbpc SERVO ina_servo

* WIRE LOADS
* About 0.1 fF/um over the routes between blocks, until they are extracted.
cw_fb fb VSS 20f
cw_foot foot VSS 20f
cw_refb refb VSS 20f
cw_gp gp VSS 15f
cw_gn gn VSS 15f
cw_out OUT VSS 30f
cw_vbp vbp VSS 40f
cw_vbpc vbpc VSS 40f
cw_vbn vbn VSS 40f
cw_vbnc vbnc VSS 40f
cw_vcp vcp VSS 20f
cw_vcn vcn VSS 20f
.ends ina_amp
