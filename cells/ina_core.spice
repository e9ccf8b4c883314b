.include ina_gm.spice
.include ina_fc.spice

.subckt ina_core VDD VSS INP INN FB REF GP GN VBP VBPC VBN VBNC VCP VCN
xgm VDD INP INN FB REF folda foldb VBP VBPC ina_gm
xfc VDD VSS folda foldb GP GN VBP VBPC VBN VBNC VCP VCN REF ina_fc
.ends ina_core
