* The Verilog-A DDA closed by the kit's divider. The .model card ina_dda_fit comes from model/fit.py.
.subckt ina_model VDD VSS INP INN REF OUT
ndda INP INN fb REF OUT VDD VSS ina_dda_fit
xdiv OUT fb REF VSS ina_div
.ends ina_model
