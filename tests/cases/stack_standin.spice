* Stand-in for the sink stack copies: I = 10 uA (1 - exp(-V / 20 mV)), so the 99 % edge is 20 mV ln(100)
.subckt copy_stack drain gate bulk
bstack drain bulk i = 10u * (1 - exp(-v(drain, bulk) / 0.02))
.ends copy_stack

* Stand-in for the reference stack copies: I = ref_full (1 - exp(-V / 30 mV)), so the 99 % edge is 30 mV ln(100)
.param ref_full = 1u
.subckt ref_copy_stack drain gate bulk
bstack drain bulk i = {ref_full} * (1 - exp(-v(drain, bulk) / 0.03))
.ends ref_copy_stack
