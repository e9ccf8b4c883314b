* thd_model: distortion of the Verilog-A model with the divider, for a differential input level at 200 Hz
.include header.spice
.include cells.spice
.include @ROOT@/model/ina_model.spice
.include ina_dda.model
.param vcm=@VCM@ level_mvpp=@LEVEL_MVPP@
.options reltol=1e-5

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 sin({vcm} {level_mvpp / 4000} 200)
vinn inns 0 sin({vcm} {-level_mvpp / 4000} 200)
rinp inps inp 1k
rinn inns inn 1k
vsdn sdn 0 0
xmodel vdd 0 inp inn ref out sdn ina_model
cl out 0 10p
rl out 0 1meg

.control
pre_osdi ina_dda.osdi
save inp inn out ref
* Two periods settle, the last four are analysed, with the step of benches/thd.sp.
tran 1u 30m 0 0.25u
wrdata wave.txt v(inp,inn) v(out,ref)
.endc
.end
