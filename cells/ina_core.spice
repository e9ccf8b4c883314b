.include ina_gm.spice
.include ina_fc.spice

.subckt ina_core VDD VSS INP INN FB REF GP GN VBP VBPC VBN VBNC VCP VCN
xgm VDD INP INN FB REF folda foldb VBP VBPC ina_gm
xfc VDD VSS folda foldb GP GN VBP VBPC VBN VBNC VCP VCN ina_fc

* WIRE LOADS
* Fold nodes run from the pair drains across the core to the sinks, about 200 um each. Removed once drawn.
cw_folda folda VSS 20f
cw_foldb foldb VSS 20f
.ends ina_core
