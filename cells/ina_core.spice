.include ina_gm.spice
.include ina_fc.spice

.subckt ina_core VDD VSS INP INN FB REF REFC GP GN VBP VBPC VBN VBNC VCP VCN
xgm VDD INP INN FB REF folda foldb VBP VBPC ina_gm
xfc VDD VSS folda foldb GP GN VBP VBPC VBN VBNC VCP VCN REFC ina_fc
.ends ina_core
