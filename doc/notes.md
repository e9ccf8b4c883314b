# Design notes

Short notes on what failed during design, its cause and its fix.

## VCP sink stack out of saturation at ss_cold

The first op table showed the top device of the 1 uA NMOS sink under the PMOS translinear stack 56 mV into
triode at ss_cold (1.62 V, -10 C), with its current 8 % low. The cause was the sum of the output PMOS |Vgs|
(30/2 um at 5 uA) and the floating PMOS |Vgs| (20/1 um at 1 uA), about 1.43 V, which left VCP near 0.19 V.
The output PMOS was widened to 60/2 um and the floating PMOS and its stack and replica copies to 60/1 um. The
stack now has 34 mV of margin at ss_cold, and the mirror under GP keeps 56 mV at ff_hot.

## Replica floating pair in triode

The replica pair in the diode branch of `ina_fc` carries the whole 2 uA with about 30 mV across it, because the
mirror diode sits about 0.1 V above V(GP). It still levels the diode branch and no systematic offset shows in
the offset run, so it was kept for this first cut.

## Bias start-up needed the cascode gate pulled too

With the start-up leg pulling only VBP, the PMOS cascodes saw VBPC near VDD and stayed off, and the leg then
held VBP at ground. The leg now pulls VBP and VBPC down through one reference resistor unit.

## Gain moves with the input common mode

The closed-loop gain is 9.96 at vcm 0.75 V and 10.06 at vcm 0.30 V at ss_cold, within the 1 % limit but using
most of it. Pair A then runs at a different Vsd from pair B, whose gates sit at REF, so their Gm differ by up
to 0.6 %. It must be watched in the mismatch and extracted runs.

## Bench mistakes

- `.meas ... avg v(a,b)` is not accepted by ngspice. The decks measure each node and take the difference in a
  `param` expression.
- An `ac lin 1` sweep gives scalars, which cannot be indexed. The CMRR deck divides the vectors directly.
- A parameter named `ln` clashes with the natural logarithm in ngspice expressions.
