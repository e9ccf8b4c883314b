* The Verilog-A DDA closed by the kit's divider. The .model card ina_dda_fit comes from model/fit.py.
* The model describes the amplifier switched on. SDN is a pin for the pin order only and is not modelled;
* the divider's switch is held on from VDD.
.subckt ina_model VDD VSS INP INN REF OUT SDN
ndda INP INN fb foot OUT VDD VSS ina_dda_fit
xdiv OUT fb foot REF VSS VDD ina_div
.ends ina_model
