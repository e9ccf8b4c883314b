.subckt ina_div OUT FB FOOT REF VSS SDNB
rtop OUT FB 450k
rbottom FB FOOT 50k
rswitch FOOT REF 1
.ends ina_div
