.subckt ina_div OUT FB REF VSS SDNB
rtop OUT FB 450k
rbottom FB REF 50k
.ends ina_div
