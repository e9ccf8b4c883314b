# Recorded runs

Every figure here comes from the schematic netlists (no layout is drawn yet). The runs are named in each
section.

## Operating point

`make op-table` prints Vds, Vdsat, their difference, the current and gm of every device that must stay
saturated, at every locked corner and at both ends of the input common-mode range. Its full output is in
`doc/op_table.txt`. The summary:

| Corner | Worst margin (mV) | Device | Output quiescent current (uA) | V(FOLDA) (V) |
|---|---|---|---|---|
| tt | 57 | mirror top device (xma, xmb) | 5.85 | 0.299 |
| ss_cold | 34 | top device of the VCP sink stack (xps1) | 6.37 | 0.299 |
| ss_cold_lowbias | 53 | tails (xta1, xtb1) | 4.02 | 0.248 |
| ff_hot | 56 | mirror top device | 5.14 | 0.305 |
| ff_hot_highbias | 54 | mirror top device | 8.78 | 0.377 |

The output quiescent current at tt is 5.85 uA, within 20 % of the planned 5 uA. It follows the bias current
at the other corners. The margin of a device inside a series stack is only an indicator, because the stack
saturates as one long device. The replica floating pair in `ina_fc` is left out of the worst margin. It sits
in triode (about 30 mV across it), because the mirror diode voltage is above V(GP). It only levels the
diode branch, and the offset run shows no systematic offset from it.

## Noise budget

Per-device contributions from the noise bench logs of the `signoff run` above, summed in quadrature by
group (uVrms, 0.5 to 500 Hz, input-referred).

| Source | Plan | tt, vcm 0.75 V | ff_hot, vcm 0.30 V |
|---|---|---|---|
| pairs A and B | 1.2 | 1.13 | 1.19 |
| two Rdeg | 0.6 | 0.73 | 0.85 |
| four tails and their cascodes | 0.7 | 0.50 | 0.54 |
| two fold sinks | 2.2 | 1.83 | 1.96 |
| NMOS cascodes | | 0.32 | 0.47 |
| PMOS mirror and cascodes | 0.8 | 0.87 | 0.94 |
| divider | 0.6 | 0.61 | 0.71 |
| output stage, bias, load | | 0.02 | 0.03 |
| total | 2.9 | 2.58 | 2.81 |

The fold sinks are still the largest line, as the review expected. The resistors make thermal noise in
`.noise` (the Rdeg and divider lines), which was checked in these runs.

## Loop

The loop bench (Tian's method between DRIVE and OUT) against the ac bench, from the same `signoff run`:

| Corner | Crossover (kHz) | Phase margin (deg) | Loop gain at 200 Hz (dB) | Closed-loop bandwidth (kHz) |
|---|---|---|---|---|
| tt | 44.0 | 81.1 | 46.9 | 52.8 |
| ss_cold | 61.1 | 80.6 | 49.7 | 74.2 |
| ss_cold_lowbias | 32.8 | 82.6 | 44.3 | 38.0 |
| ff_hot | 33.0 | 81.5 | 44.4 | 39.3 |
| ff_hot_highbias | 61.4 | 79.1 | 49.8 | 77.4 |

At tt the pair gm is 46 uS (op table), so Gm = gm / (1 + gm Rdeg / 2) is 31.5 uS and beta Gm / (2 pi Cc) is
50 kHz for Cc = 10 pF. The measured 44 kHz is within 12 % of it. The closed-loop bandwidth is 1.2 times the
crossover at every corner, as expected for 80 deg of phase margin, so the probe measures the beta = 0.1 loop.
The loop gain at 200 Hz stays above 44 dB at the slow-bias corners.

## THD deck with a linear amplifier

`benches/thd.sp` was run once by hand at tt with `ina` replaced by a linear gain of 10 with a 50 kHz pole (not
a CI row, and the stand-in is not in the repository). `benches/fourier.py` read -235 dB, so the deck's step
and tolerance leave the -60 dB limit far above the numerical floor.
