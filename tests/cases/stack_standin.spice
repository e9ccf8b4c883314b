* Stand-in for the sink stack copies: I = 10 uA (1 - exp(-V / 20 mV)), so the 99 % edge is 20 mV ln(100)
.subckt copy_stack drain gate bulk
bstack drain bulk i = 10u * (1 - exp(-v(drain, bulk) / 0.02))
.ends copy_stack
