# Recorded runs

Each section names the run that made its figures and the netlist it simulated. "Extracted layout" means every
block drawn and extracted by signoff (capacitance only), with the routes between the blocks as the estimated
wire loads of `cells/ina.spice`. "Extracted core" means the drawn `ina_core` extracted by signoff with the other
blocks from their schematics, as every run was before all blocks were drawn.

## Rows on the fully drawn amplifier

From `signoff run signoff/ina.toml` (extracted layout) in the clean-clone `.ci/run` at commit 94ba198, at the
five locked corners and both input common modes. 36 of 41 rows are met. Five servo rows are not, and stand in
`signoff/pending` (see DC servo below and `doc/notes.md` for the attempts). The same run at 46a780c, which
adds the power-up row, read every other figure the same and misses that row too (36 of 42). Against the run at
4e34bc8, the servo's attenuator and mirrors changed, and of the rows with SERVO low only the pin current in
shutdown (0.161 to 0.195 nA at ff_hot_highbias) and the wake time (214 to 207 us at worst) moved.

| Row | Limit | Min | Max | Worst at |
|---|---|---|---|---|
| Closed-loop gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 | 10.032 | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| -3 dB bandwidth | at least 2 kHz | 37.4 kHz | 77.7 kHz | ss_cold_lowbias, vcm 0.75 V |
| Input-referred noise, 0.5 to 500 Hz | at most 5 uVrms | 2.32 | 2.58 | ss_cold_lowbias, vcm 0.75 V |
| THD, 50 mVpp at 200 Hz | at most -60 dB | -92.6 dB | -82.6 dB | sf_cold |
| CMRR at 50 Hz, 30 samples at tt | at least 70 dB | 105.1 | 131.3 | vcm 0.75 V, sample 24 |
| Input offset, 30 samples at tt | within 4 mV | -0.97 mV | 0.75 mV | vcm 0.30 V, sample 7 |
| Loop phase margin | at least 55 deg | 76.6 | 81.7 | ff_hot_highbias, vcm 0.30 V |
| Supply current at tt | at most 60 uA | 29.62 uA | 29.62 uA | tt |
| Transient gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 | 10.032 | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| Step gain after a 1 us or 1 ms ramp | 9.9 to 10.1 V/V | 10.004 | 10.018 | sf_cold, 1 us |
| Model gain minus transistor gain | -0.1 to 0.1 dB | -0.0126 dB | 0.0007 dB | fs_hot |
| Rejection of VDD, 50 Hz / 1 kHz, 1 MOhm sources | at least 80 / 70 dB | 89.75 / 83.85 | 105.2 / 91.0 | fs_hot / ss_cold_lowbias, vcm 0.30 V |
| Rejection of VSS, 50 Hz / 1 kHz, 1 MOhm sources | at least 80 / 70 dB | 102.4 / 92.9 | 118.6 / 104.2 | fs_hot / ss_cold_lowbias, vcm 0.75 V |
| Overshoot of a 0.5 V step | at most 5 % | 0.0003 % | 0.0023 % | ff_hot_highbias |
| Reference stack margin | at least 0 mV | 31.2 mV | 43.9 mV | sf_cold |
| Diode-side cascode margin over 4 Ut | at least 0 mV | 29.2 mV | 496 mV | fs_hot |
| Supply current with SDN high, tt | at most 50 nA | 0.38 nA | 0.39 nA | tt |
| Supply current with SDN high, every corner | at most 100 nA | 0.107 nA | 29.7 nA | fs_hot |
| INP, INN, REF and OUT current with SDN high, OUT at 0.7 V | at most 1 nA | 0.007 nA | 0.195 nA | ff_hot_highbias |
| Gain 1 ms after SDN falls | 9.9 to 10.1 V/V | 9.991 | 10.032 | fs_hot and ss_cold_lowbias |
| Time from SDN falling to 1 % of the final gain | at most 1000 us | 118 us | 207 us | ss_cold_lowbias, vcm 0.30 V |
| Servo offset, -100 and +100 mV | within 10 mV | -5.24 mV | -0.69 mV | ff_hot_highbias, -100 mV, vcm 0.30 V |
| Servo gain at 100 Hz | 9.9 to 10.1 V/V | 9.997 | 10.052 | sf_cold, -100 mV, vcm 0.30 V |
| Servo high-pass corner | 0.05 to 1 Hz | 0.207 Hz | 0.415 Hz | ss_cold_lowbias and fs_hot |
| Servo high-pass corner at tt | 0.05 to 0.5 Hz | 0.281 Hz | 0.288 Hz | tt |
| Servo current | at most 2 uA | 0.87 uA | 1.85 uA | fs_hot |
| Supply current with the servo on, tt | at most 35 uA | 29.59 uA | 29.61 uA | tt |
| Servo buffer peak | at most 1.2 | 0.986 | 1.130 | ff_hot_highbias, -100 mV |
| Servo CMRR at 50 Hz, 0 and +-100 mV | at least 90 dB | 49.3 | 133.5 | fs_hot, vcm 0.30 V, +-100 mV, not met |
| Servo rejection of VDD, 50 Hz / 1 kHz | at least 80 / 70 dB | 54.2 / 52.4 | 94.4 / 78.9 | sf_cold, -100 mV, not met |
| Servo rejection of VSS, 50 Hz / 1 kHz | at least 80 / 70 dB | 46.0 / 45.7 | 89.8 / 70.4 | fs_hot, +100 mV, not met |
| Servo noise, 0.5 to 500 Hz | at most 5 uVrms (stretch 3) | 3.27 | 3.74 | ss_cold_lowbias, -100 mV, vcm 0.75 V |

Against the run with the core alone extracted below, the drawn blocks move the main rows by little: the
bandwidth falls from 39.0 to 37.4 kHz and the VSS rejection at 1 kHz rises from 76.2 to 92.9 dB (see Rail
rejection for the reason). Against the whole run at 29bd581, the series cuts of the output stage bring the
shutdown current at fs_hot from 877 to 29.7 nA. The VDD rejection at 1 kHz reads 83.9 dB at ss_cold_lowbias
with 1 MOhm sources, against 81.3 dB at 29bd581 with 1 kOhm sources. With 1 MOhm sources the earlier drawing,
whose INN coupled 21 fF to VDD, read 86.9 dB there (`signoff sim signoff/ina.toml psrr --corner
ss_cold_lowbias` at c95c477 with the 1 MOhm bench). The mismatch samples differ from those of
29bd581 because the redrawn core extracts its devices in another order, so the CMRR reads 105.1 dB where it
read 106.2 dB.

## Drawn blocks

From `signoff run signoff/BLOCK.toml` for each block in the clean-clone `.ci/run` at commit 94ba198 (each
SIGNOFF PASS). Each run checks DRC in
the KLayout deck and in Magic's full rules, LVS, and the whole amplifier's signed transient gain with that block
extracted and the other blocks from their schematics, at the five corners and both common-mode ends. The
wiring capacitance is `BLOCK.wiring_fF`, the sum of every extracted capacitor that is not a device.

| Block | Area (um2) | Wiring capacitance (pF) | Gain row (V/V) |
|---|---|---|---|
| `ina_core` | 256,344 | 19.3 | 9.991 to 10.032 |
| `ina_bias` | 143,667 | 6.3 | 9.991 to 10.032 |
| `ina_out` | 64,013 | 4.3 | 9.991 to 10.032 |
| `ina_div` | 23,729 | 0.2 | 9.991 to 10.032 |
| `ina_servo` | 248,576 | 19.5 | 9.991 to 10.032 |

The core was 377,368 um2 before it was first redrawn and 253,673 um2 before its inputs were shielded alike.
The output stage grew from 61,464 um2 with its series cuts, and the servo shrank from 248,884 um2 with its
mirrors on 0.84 um fingers. Most of the servo's area is its 200 pF integrator, one MIM plate of 316.2 um. Much
of each block's wiring capacitance is between VDD and VSS, and in the core and the servo the MIM units add
about 4 % of their value between their plates (0.44 pF on FOLDB, 8.5 pF on X), which Magic extracts although
the capm plate lies between the metal4 contact and the bottom plate.

Extracted coupling in the redrawn core (`signoff extract signoff/ina_core.toml ina_core`, same commit), against
the drawn core before (design review E4):

| Pair | Before (fF) | Redrawn (fF) |
|---|---|---|
| FB to INN | 30.8 | 0.089 |
| FB to INP | 0.25 | 0.102 |
| REF to INP | 14.4 | 0.115 |
| REF to INN | 1.7 | 0.100 |
| FOLDA wiring, in all | 425 | 387 |
| FOLDB wiring, in all, without the cancelling MIM units | 435 | 391 |

FOLDA and FOLDB each couple about 44 fF to the gate of each pair device that drains into them (INP and REF for
FOLDA, INN and FB for FOLDB), so the fold is loaded alike from both pairs.

In that drawing the VDD spine ran beside INN only, and INP's tracks lay beside pair A's well track. The inputs
now run between VSS shield spines, a second track of pair A's well runs outside them in each band, and they
trade places in every second band. Each input's extracted capacitance (`signoff extract signoff/ina_core.toml
ina_core`, at commit c95c477 before and 65d0a19 after) is:

| Other net | INP before (fF) | INN before (fF) | INP after (fF) | INN after (fF) |
|---|---|---|---|---|
| VDD | 0.587 | 21.148 | 0.553 | 0.553 |
| VSS | 28.466 | 11.742 | 49.613 | 49.611 |
| Pair A's well | 57.686 | 33.427 | 58.771 | 58.792 |
| Pair B's well | 5.116 | 12.408 | 5.044 | 5.100 |
| FB | 0.102 | 0.089 | 0.095 | 0.095 |
| REF | 0.115 | 0.100 | 0.107 | 0.107 |
| The other input | 48.359 | 48.359 | 28.356 | 28.356 |

The worst difference is now 0.056 fF, to pair B's well. Each input's capacitance to its own pair device's
drain and source is unchanged, and its sum over both devices of pair A is the same for INP and INN within
0.01 fF. The core grew from 253,673 to 256,344 um2.

With 1 MOhm in series with each input, as dry electrodes have, the `psrr` bench reads the VSS rejection at
1 kHz at ss_cold_lowbias, vcm 0.75 V, as 86.71 dB with the earlier drawing (c95c477 with the 1 MOhm bench)
and 92.88 dB now (fba9043), both with every block extracted (`signoff sim signoff/ina.toml psrr --corner
ss_cold_lowbias`).

## Sign-off rows with the core extracted

From `signoff run signoff/ina.toml` (extracted core) at commit ed84352, at the five locked corners and both
input common modes, with SERVO low. It ended SIGNOFF PASS with six of six planted faults caught. The mismatch
rows use 30 fixed-seed samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Closed-loop gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 and 10.031 V/V | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| -3 dB bandwidth | at least 2 kHz | 39.0 kHz | ss_cold_lowbias, vcm 0.75 V |
| Input-referred noise, 0.5 to 500 Hz | at most 5 uVrms | 2.59 uVrms | ss_cold_lowbias, vcm 0.75 V |
| THD, 50 mVpp at 200 Hz, vcm 0.75 V | at most -60 dB | -82.6 dB | sf_cold |
| CMRR at 50 Hz, 30 samples | at least 70 dB | 106.0 dB | tt, vcm 0.30 V |
| Input offset, 30 samples | within 4 mV | -1.13 mV | tt, vcm 0.75 V |
| Loop phase margin | at least 55 deg | 76.0 deg | ff_hot_highbias |
| Supply current at tt | at most 60 uA | 29.7 uA | tt |
| Transient gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 and 10.032 V/V | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| Step gain after a 1 us or 1 ms ramp | 9.9 to 10.1 V/V | 10.018 V/V | sf_cold |
| Bias current after the ramp over forced on | 0.95 to 1.05 | 1.000 | every corner |
| Start-up leg current over bias current | at most 0.01 | 1.1e-6 | ff_hot_highbias |
| Model gain minus transistor gain, 100 Hz (model against extracted core) | -0.1 to 0.1 dB | -0.0126 dB | fs_hot (vcm 0.30 V) |

The CMRR figures are true scale (each output divided by its own input amplitude). The offset has a mean of
-0.11 mV and a sigma of 0.44 mV over the 30 samples. `signoff run signoff/ina_core.toml` holds the drawn core
to DRC, LVS and `function_core` at the five corners.

The same rows were run once on the schematic core before the shutdown mode, with a copy of
`signoff/ina.toml` that has no `layout` for `ina_core` (`signoff run --out build/signoff/ina_schematic
build/ina_schematic.toml`, not a CI run). Every locked row but `model_agreement` was met there too: gain
9.9887 to 10.030 V/V, bandwidth at least 38.7 kHz, noise at most 2.59 uVrms, THD at most -82.9 dB, CMRR at
least 104.1 dB, offset within -1.06 to +0.97 mV, phase margin at least 77.0 deg and supply current 28.5 uA.
That run was not repeated with the shutdown switches or the ground cancellation.

## Rail rejection

Rows of our own, not of the specification, from the whole run at 4e34bc8 (extracted layout). The `psrr` bench
drives VDD with 1 V of ac, and then the chip's VSS, with the supply source between the rails and REF, the
inputs and the load returned to the outside ground. Each input is fed through 1 MOhm. Each response is
referred to the input by the differential gain at the same frequency.

| Corner | VDD 50 Hz, vcm 0.30 / 0.75 V (dB) | VDD 1 kHz (dB) | VSS 50 Hz (dB) | VSS 1 kHz (dB) |
|---|---|---|---|---|
| tt | 105.1 / 105.2 | 88.73 / 88.73 | 112.8 / 112.6 | 97.59 / 97.38 |
| sf_cold | 104.4 / 102.7 | 88.74 / 89.81 | 112.6 / 118.6 | 99.49 / 96.03 |
| ss_cold_lowbias | 104.4 / 104.2 | 83.85 / 83.96 | 111.3 / 111.7 | 93.39 / 92.88 |
| fs_hot | 89.75 / 89.99 | 85.41 / 85.51 | 112.6 / 102.4 | 102.2 / 99.32 |
| ff_hot_highbias | 97.82 / 98.07 | 90.95 / 91.00 | 117.2 / 109.4 | 104.2 / 103.9 |

Our targets are at least 80 dB at 50 Hz and at least 70 dB at 1 kHz for both rails. Without the cancelling
capacitor the VSS rejection at 1 kHz was 50.8 dB at ss_cold_lowbias (schematic blocks, see `doc/notes.md`).
With the schematic core the cancellation reaches 91.1 dB there. Magic counts the metal4 top-plate contact of
every cap_mim_m3_1 over its metal3 bottom plate as about 4 % of the capacitor's value of wiring capacitance,
although the capm plate lies between them. While only the core was drawn, the copy carried that excess
(0.44 pF) and Cc, simulated from its schematic, did not, so the copy exceeded Cc by about 4 % and the run
read 76.2 dB. With the output stage drawn, Cc carries the same excess (455 fF between GN and OUT), the two
cancel again, and the run reads 92.9 dB. In the review's trial (design review H5) the run read 76.9 dB with
the output stage's excess removed, the state with the core alone extracted, and 90.75 dB with both removed.
The planted fault `tests/faults/cancel_cap_on_folda.patch` puts the copy on FOLDA, so that it adds to the
current of Cc, and fails `psrr_vss_1khz`. The planted fault `tests/faults/cc_half_on_gp.patch` (one half of
Cc back on GP) fails `psrr_1khz`.

The `step` bench drives a 0.5 V output step in both directions. The row `step_overshoot` (at most 5 %, our
own) reads at most 0.002 % over the five corners and both common modes. With the copy on dn, the drain of
the diode-branch cascode, the same bench read 10.8 % at ff_hot_highbias (schematic blocks).

`make ground-mismatch` ran 30 fixed-seed samples of the psrr bench at tt with every block extracted, at commit
c9ef777, with 1 MOhm in series with each input. The samples include the kit's mismatch of the MIM
capacitors and of the mirror.

| Row | vcm (V) | Samples | Min (dB) | Max (dB) | Mean (dB) | Sigma (dB) | Own target | Misses |
|---|---|---|---|---|---|---|---|---|
| VSS rejection at 50 Hz | 0.30 | 30 | 101.1 | 123.6 | 111.2 | 6.41 | at least 80 | 0 |
| VSS rejection at 50 Hz | 0.75 | 30 | 100.9 | 127.4 | 111.7 | 7.63 | at least 80 | 0 |
| VSS rejection at 1 kHz | 0.30 | 30 | 91.39 | 103.74 | 96.69 | 2.97 | at least 70 | 0 |
| VSS rejection at 1 kHz | 0.75 | 30 | 91.28 | 101.17 | 96.35 | 2.71 | at least 70 | 0 |

The worst sample reads 91.28 dB at 1 kHz. The earlier record, at commit 9b258ff with the core alone extracted,
read 77.05 dB worst, because only the copy carried the excess MIM capacitance then.

## Shutdown

Rows of our own, from the whole run at 94ba198 (extracted layout). The `shutdown` bench averages the supply
current over the last millisecond of an 11.8 ms shutdown in a transient, and steps the inputs by 10 mV while
the amplifier is off. The wake gain is the signed gain to that step 1 ms after SDN falls, and the wake time is
the time from SDN falling until that gain stays within 1 % of its final value. The `shutdown_op` bench reads
the supply current and the current of INP, INN, REF and OUT from the operating point with SDN high, with OUT
held at 0.7 V by a source of its own.

| Corner | Supply current, transient, vcm 0.30 / 0.75 V (nA) | Supply current, operating point (nA) | Pin current, worst (nA) | Wake gain, vcm 0.30 / 0.75 V | Wake time, worst (us) |
|---|---|---|---|---|---|
| tt | 0.386 / 0.381 | 0.223 | 0.007 (OUT) | 10.02 / 9.997 | 174 |
| sf_cold | 0.132 / 0.128 | 0.109 | 0.009 (OUT) | 10.03 / 9.994 | 146 |
| ss_cold_lowbias | 0.137 / 0.133 | 0.109 | 0.009 (OUT) | 10.03 / 9.996 | 207 |
| fs_hot | 29.47 / 29.47 | 29.70 | 0.034 (OUT) | 9.991 / 9.997 | 150 |
| ff_hot_highbias | 10.60 / 10.53 | 8.456 | 0.195 (OUT) | 10.01 / 9.997 | 128 |

The tighter limit of 50 nA is held at tt (1.8 V, 27 C), the limit of 100 nA at every corner. Before the output
stage's series cuts, the floating pair's 480 um low-threshold pfet leaked across the whole supply at 70 C, and
the transient read 877 nA at fs_hot and 299 nA at ff_hot_highbias (whole run at 29bd581, see `doc/notes.md`).
OUT, which then sat at 64 mV in shutdown, now sits at 0.2 mV at fs_hot and 1.2 mV at ff_hot_highbias into the
1 MOhm load. After every wake the bias current reads 1.000 of its forced-on value and the start-up leg
carries at most 1.6e-6 of it. The planted faults `tests/faults/pullup_uncut.patch`, which leaves one pull-up
of the bias uncut, and `tests/faults/floating_cut_on.patch`, which ties the floating pfet's cut on, fail the
`shutdown_current_corners` row.

## DC servo

Rows of our own, from the `servo`, `servo_buffer` and `servo_noise` runs of `signoff run signoff/ina.toml` in
the clean-clone `.ci/run` at 94ba198, with every block extracted, SERVO high and DC-coupled inputs. The offset,
gain, corner and noise are read at DC differences of -100 and +100 mV and both common modes, the CMRR, rail
rejection and servo current at -100, 0 and +100 mV, and the buffer's peaking at vcm 0.75 V and all three
differences. The attenuator divides by 3 since 94ba198, and by 4 before.

| Corner | Corner (Hz) | Offset at -100 / +100 mV, worst (mV) | Gain at 100 Hz (V/V) | Noise, worst (uVrms) | Servo current (uA) | Buffer peaking | CMRR at 50 Hz, no difference / +-100 mV (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.281 to 0.288 | -4.10 / -1.14 | 10.006 to 10.037 | 3.52 | 1.23 | 1.106 | 130.8 / 64.4 |
| sf_cold | 0.379 to 0.387 | -3.85 / -0.91 | 9.998 to 10.052 | 3.34 | 1.38 | 1.114 | 116.3 / 52.5 |
| ss_cold_lowbias | 0.207 to 0.212 | -3.70 / -0.70 | 9.998 to 10.043 | 3.74 | 0.90 | 1.078 | 128.7 / 58.9 |
| fs_hot | 0.399 to 0.415 | -4.39 / -1.39 | 9.997 to 10.008 | 3.36 | 1.85 | 1.127 | 104.7 / 49.3 |
| ff_hot_highbias | 0.402 to 0.411 | -5.24 / -2.27 | 10.010 to 10.024 | 3.37 | 1.78 | 1.130 | 112.7 / 64.2 |

With the attenuator at a quarter (whole run on the netlists of 6d25a27), ss_cold_lowbias at -100 mV was at the
end of the servo's range: OUT stayed 30.6 mV from REF, the response had no -3 dB point in the sweep, and the
noise there was 5.12 uVrms. The corners are 4 / 3 of what they were, as the loop gain from X to OUT is. The
total supply current with the servo on is 29.59 to 29.61 uA at tt.

Rail rejection, worst of both common modes, with no DC difference and at -100 or +100 mV:

| Corner | VDD 50 Hz / 1 kHz, none (dB) | VSS 50 Hz / 1 kHz, none (dB) | VDD 50 Hz / 1 kHz, +-100 mV (dB) | VSS 50 Hz / 1 kHz, +-100 mV (dB) |
|---|---|---|---|---|
| tt | 93.6 / 77.3 | 74.4 / 67.5 | 87.6 / 75.9 | 70.4 / 66.1 |
| sf_cold | 94.2 / 78.4 | 73.6 / 70.3 | 54.2 / 52.4 | 52.8 / 51.4 |
| ss_cold_lowbias | 92.9 / 75.4 | 75.1 / 67.7 | 67.5 / 63.7 | 61.7 / 59.8 |
| fs_hot | 90.9 / 77.5 | 73.4 / 67.3 | 79.2 / 75.6 | 46.0 / 45.7 |
| ff_hot_highbias | 94.2 / 78.7 | 73.6 / 67.7 | 93.1 / 78.1 | 58.2 / 58.2 |

With no DC difference only the VSS figures miss, by the integrator node's coupling to the supplies
(`doc/notes.md`, section Drawing every block), which now reaches REFB at Cp / 3 C: 73.4 dB at 50 Hz and
67.3 dB at 1 kHz at worst, against 75.7 and 69.0 dB at a quarter. With 100 mV of difference, pair A runs with
its devices at 3.9 and 1.2 uA at tt (5.5 and 2.1 uA at fs_hot, schematic cells), and its drains and tails turn
the common mode and both rails into a differential current. At a third the worst VSS figure at +-100 mV rose
from 18.8 to 46.0 dB and the worst VDD figure at 1 kHz from 41.7 to 52.4 dB; both are still the same at 50 Hz
and 1 kHz at their worst corner, so they come from a conductance and not a capacitance. The attempts at
keeping the pairs balanced are in `doc/notes.md`. Every CMRR and rail-rejection row that misses is in
`signoff/pending`.

The `servo_powerup` bench ramps VDD from 0 in 1 ms with SERVO high, REF present, 100 mV of DC difference at
vcm 0.75 V and the integrator starting at VSS. In the whole run at 46a780c (clean-clone `.ci/run`, every block
extracted), OUT - REF still reads -695.8 mV at tt, -694.4 mV at sf_cold, -694.8 mV at ss_cold_lowbias,
-470.2 mV at fs_hot and -695.2 mV at ff_hot_highbias 1.5 s after the ramp, so `servo_powerup_time` (within
1 s) has no figure at any corner and is in `signoff/pending`. The integrator winds from VSS at the
transconductor's few pA; no fast restore is built yet.

The printed rows at +-300 mV read OUT 0.60 to 1.18 V from REF at every corner. The 100 Hz gain there is near 0
where OUT has reached a rail and 9.39 to 10.24 V/V where it has not (+300 mV at tt, ss_cold_lowbias and
ff_hot_highbias): the servo covers neither row.

The planted fault `tests/faults/servo_hold_stuck.patch`, which leaves the hold switch on in DC mode, puts OUT
about 0.7 to 1 V from REF at +-100 mV (-695.9 and +997.9 mV at tt and vcm 0.30 V on the schematic cells of
94ba198) and leaves the response without a high-pass corner. The servo bench then prints a corner of 0 Hz, and
the fault check aims the fault at `servo_corner_tt`, whose lower limit of 0.05 Hz it fails.

The planted fault `tests/faults/servo_tap_9_3.patch` draws the attenuator's tap back at a quarter, nine units
above REFB and three below, while the schematic takes a third, and LVS of `signoff/ina_servo.toml` fails on
it.

### Servo CMRR over mismatch

From `make servo-cmrr` at 94ba198 (30 fixed-seed samples of the `servo` bench at tt, every block extracted,
-100 and +100 mV, vcm 0.30 and 0.75 V), against the row's 90 dB:

| vcm (V) | DC difference (mV) | Min (dB) | Max (dB) | Mean (dB) | Sigma (dB) | Misses |
|---|---|---|---|---|---|---|
| 0.30 | -100 | 65.55 | 65.88 | 65.69 | 0.084 | 30 of 30 |
| 0.30 | +100 | 65.54 | 65.83 | 65.67 | 0.070 | 30 of 30 |
| 0.75 | -100 | 64.30 | 64.52 | 64.40 | 0.057 | 30 of 30 |
| 0.75 | +100 | 64.29 | 64.50 | 64.39 | 0.049 | 30 of 30 |

The worst sample reads 64.29 dB. The spread is under 0.4 dB, because the conversion from the pairs running off
balance is about 40 dB larger than that from mismatch. The record on the netlists of 6d25a27, with the
attenuator at a quarter, read the same to the printed digits: the pairs, not the servo, set it.

### Servo range

From `make servo-range` at 94ba198 (record `doc/records/servo_range.csv`, every block extracted, vcm 0.75 V
only), with the attenuator dividing by 3. The `servo` bench runs on a 50 mV grid from 0 to 300 mV of either
sign, then in 10 mV steps between the last pass and the first failure. The range is the largest difference up
to which every point keeps the 100 Hz gain within 1 % of 10 and OUT within 10 mV of REF. The THD is that of
5 mVpp at 200 Hz on top of that difference, from harmonics 2 to 5.

| Corner | Range + / - (mV) | Gain at the edge, + / - | THD at the edge, + / - (dB) | Failed at, + / - (mV) |
|---|---|---|---|---|
| tt | 200 / 150 | 9.9874 / 10.0076 | -73.60 / -82.27 | 210 / 160 |
| sf_cold | 220 / 150 | 9.9355 / 9.9897 | -69.11 / -81.81 | 230 / 160 |
| ss_cold_lowbias | 220 / 130 | 9.9299 / 9.9973 | -62.28 / -78.96 | 230 / 140 |
| fs_hot | 140 / 210 | 9.9875 / 10.0082 | -90.45 / -81.48 | 150 / 220 |
| ff_hot_highbias | 180 / 200 | 9.9866 / 10.0130 | -85.30 / -81.39 | 190 / 210 |

Every edge is set by the output offset; at ss_cold_lowbias the gain leaves 1 % at +230 mV as well. With the
attenuator at a quarter (the record on the netlists of 6d25a27) the range was 150 / 120 mV at tt and 110 /
90 mV at worst, and ss_cold_lowbias did not reach -100 mV. Now every corner takes +-130 mV, and no corner
reaches the goal of 300 mV. The servo moves VS by three times the difference, so at 200 mV VS is 0.6 V from
REF, near the buffer's swing, and pair A carries the whole difference through Rdeg. Which of the two ends each
edge was not traced.

### Servo settling

From `make servo-settle` (record `doc/records/servo_settle.csv`, extracted core, vcm 0.75 V, 10 s transients
at tt and at ss_cold_lowbias, whose corner is the lowest). Like the range, this record was taken with the
earlier 100 pF integrator and was not rerun. With 200 pF the integrator slews half as fast, and the review of
the drawn amplifier (design review H1) read 5.86 s at tt and 9.85 s at ss_cold_lowbias for the 50 mV step. The time runs from the end of the event until
OUT - REF stays within 10 mV.

| Event | tt | ss_cold_lowbias |
|---|---|---|
| 50 mV step of the DC difference | 2.83 s | 4.98 s |
| 1 V differential overload for 10 ms, from its end | 20 us | 19 us |
| 100 ms in shutdown with 50 mV applied, from SDN falling | 0.15 ms | 0.24 ms |

The DC step takes about twice what the 0.36 s time constant predicts, because the transconductor is
saturated while OUT is 0.5 V from REF, so the integrator slews. The integrator moves little in 10 ms, so OUT is back as soon as the amplifier leaves the rail. The 3 s target at tt was met with the 100 pF integrator, and
is missed with 200 pF. In shutdown the
integrator keeps its charge, and OUT is back within 10 mV within 0.24 ms of the wake.

## Verilog-A model

The `model` bench of the same whole run fits `model/ina_dda.va` at each corner from runs of the blocks (the
extracted core with the schematic bias, output stage and divider), then compares the closed-loop model with
the whole amplifier at 100 Hz at both common-mode ends and prints the larger error. It also prints the
model's bandwidth and noise at vcm 0.75 V, which no row judges. The transistor columns are the `ac` and
`noise` rows of the same run.

| Corner | Gain error, vcm 0.75 / 0.30 V (dB) | Bandwidth, model / transistors (kHz) | Noise, model / transistors (uVrms) |
|---|---|---|---|
| tt | +0.0006 / -0.0003 | 53.7 / 54.3 | 2.559 / 2.555 |
| sf_cold | +0.0007 / +0.0003 | 74.6 / 75.2 | 2.337 / 2.337 |
| ss_cold_lowbias | +0.0007 / +0.0002 | 38.7 / 39.0 | 2.595 / 2.590 |
| fs_hot | +0.0018 / -0.0126 | 80.9 / 82.8 | 2.503 / 2.501 |
| ff_hot_highbias | +0.0008 / -0.0048 | 78.7 / 81.1 | 2.519 / 2.517 |

The error is largest at fs_hot with vcm 0.30 V. The fit reads gm1 at both common-mode ends but gm2, the
poles and the even-order term at 0.75 V only, and the cause of the 0.15 % there was not traced further. The
planted fault `tests/faults/fb_wire_load_unit.patch` read -25.6 dB at tt in a single `signoff sim` run. The
whole run's fault check now aims it at the shorter `gain` row, which it fails too (189 V/V at tt, schematic
blocks), so no planted fault of the whole run now stands on `model_agreement` alone.

## Operating point

`make op-table` (schematic) prints Vds, Vdsat, their difference, the current and gm of every device that must
stay saturated, at every locked corner and both ends of the input range. Its output is in `doc/op_table.txt`.
A stack saturates as one long device, so the fold sinks and the VCP sink are judged by copies of the sink
stack instead of their top device's Vdsat. The copies find the drain voltage at which the stack gives 99 % of
its current at 0.6 V (the stack edge), and the table gives V(FOLD) and V(VCP) above that edge.

| Corner | vcm (V) | Worst device margin (mV) | Device | FOLD above edge (mV) | VCP above edge (mV) | Output quiescent (uA) | Replica P / N (uA) | Floating P / N (uA) | V(dp) - V(GP) (mV) | V(dn) - V(GN) (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.30 | 66 | tail xtb1 | 23 | 711 | 6.32 | 1.27 / 0.73 | 1.01 / 1.00 | 9 | 10 |
| tt | 0.75 | 66 | tail xta1 | 23 | 711 | 6.31 | 1.27 / 0.73 | 1.01 / 1.00 | 8 | 10 |
| sf_cold | 0.30 | 60 | tail xtb1 | 15 | 66 | 6.08 | 1.00 / 1.26 | 0.87 / 1.38 | 5 | 1 |
| sf_cold | 0.75 | 53 | tail cascode xca1 | 15 | 66 | 6.07 | 0.99 / 1.27 | 0.87 / 1.39 | 4 | 1 |
| ss_cold_lowbias | 0.30 | 60 | tail xtb1 | 16 | 242 | 4.24 | 0.70 / 0.79 | 0.55 / 0.94 | 8 | 4 |
| ss_cold_lowbias | 0.75 | 59 | tail xta1 | 16 | 242 | 4.23 | 0.70 / 0.79 | 0.55 / 0.94 | 8 | 4 |
| fs_hot | 0.30 | 47 | mirror cascode xcb | 41 | 924 | 10.03 | 2.24 / 0.81 | 1.85 / 1.20 | 8 | 14 |
| fs_hot | 0.75 | 47 | mirror cascode xcb | 41 | 924 | 10.02 | 2.23 / 0.82 | 1.85 / 1.20 | 8 | 14 |
| ff_hot_highbias | 0.30 | 72 | mirror xmb | 29 | 1167 | 9.91 | 2.32 / 0.57 | 1.84 / 1.05 | 10 | 23 |
| ff_hot_highbias | 0.75 | 72 | mirror xmb | 29 | 1167 | 9.91 | 2.32 / 0.58 | 1.84 / 1.05 | 10 | 23 |

The table above is from `make op-table` at commit 4e34bc8, with the shutdown switches and the output stage's
series cuts in place (SDN low). The cuts drop at most 0.58 mV (`xcut_op`), 0.41 mV (`xcut_ns`) and 1.78 mV
(`xcut_fp`), and the output quiescent current is 0.5 to 0.9 % below the figures before them. The worst device
margin is taken over the core and the output stage, without the sink and VCP stacks, which are judged by
their edge. `doc/op_table.txt` also lists every `ina_bias` device. There the diode-side tail `xtail_right`
has the least margin of the mirrors (33 to 34 mV at every corner), and the bias stacks are judged by the
rows `ref_stack_margin` and `casc_right_margin`. The replica `xreplica1`, which sets VBNC at the sink
stack's edge, the start-up devices and the shutdown switches are out of saturation by design.

Both devices of the replica floating pair conduct and are saturated at every corner, and its drains sit
within 25 mV of GP and GN. The replica PMOS carries 15 to 27 % more than the class-AB PMOS, because the
mirror diode sits a few mV above V(GP). The output quiescent current at tt is 6.32 uA.

## Model check

`make modcheck` reran the op deck at the five locked corners without `ng_nomodcheck` with the cells of commit
94ba198. Every corner passed. The record before it, at 587221d, was older than the servo: with the servo's
mirrors on 1 um fingers of pfet_01v8 at L = 10 um, the op deck at ss_cold_lowbias stops with `Fatal: Pclm =
-0.00876203 is not positive` for `xservo.xcopy` (run by hand at 14f495a), and those fingers are 0.84 um now.
With the former 0.42/20 um start-up pull-ups the same run stopped at ss_cold_lowbias with
`Fatal: Pclm = -0.00102272 is not positive` for `xbias.xpullup4`. The crossing corners were not model-checked.

## Model records

The Verilog-A model `model/ina_dda.va` is fitted at each locked corner by `model/fit.py` (the `model` bench)
from block runs of the extracted core with `ina_bias`, `ina_out` and `ina_div` from their schematics. Every
figure in this section is from that fitted model, closed by the kit's `ina_div`, unless it is marked as the
extracted core. The fits' own check puts the model's closed-loop gain at 100 Hz within -0.0126 to +0.0018 dB
of the transistors'. The largest difference is at fs_hot with vcm 0.30 V, where the model reads 9.974 V/V
against 9.989 V/V. The parameters of the five fits are in `doc/records/model_fit.csv`. Both model records
were made before the shutdown mode and were not rerun with its switches. The model bench of the whole run
above, which does include them, reads the model within -0.0126 to +0.0018 dB of the transistors.

### THD against input level

`make model-thd` ran the fit and the thd bench (extracted core) at the five locked corners,

```
signoff sim -j 2 signoff/ina.toml model --corner tt,sf_cold,ss_cold_lowbias,fs_hot,ff_hot_highbias --out build/records/model
signoff sim -j 2 signoff/ina.toml thd --corner tt,sf_cold,ss_cold_lowbias,fs_hot,ff_hot_highbias --at vcm=0.75 --out build/records/thd
```

and then `benches/thd_model.sp` with each corner's fitted model at every level (`scripts/thd_level.py`). The
model deck wires and steps the amplifier exactly as `benches/thd.sp` does, and both are read by the functions
of `benches/fourier.py` over the last four periods. THD in dB at 200 Hz and vcm 0.75 V:

| Corner | 1 mVpp | 2 mVpp | 5 mVpp | 10 mVpp | 20 mVpp | 50 mVpp | 100 mVpp | Extracted core, 50 mVpp | Model minus extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | -123.24 | -117.22 | -109.25 | -103.20 | -97.07 | -88.37 | -80.39 | -87.99 | -0.38 |
| sf_cold | -117.22 | -111.20 | -103.24 | -97.21 | -91.16 | -83.01 | -76.33 | -82.76 | -0.25 |
| ss_cold_lowbias | -119.27 | -113.25 | -105.28 | -99.23 | -93.08 | -84.33 | -76.23 | -83.84 | -0.49 |
| fs_hot | -128.94 | -122.92 | -114.95 | -108.90 | -102.75 | -94.01 | -85.93 | -93.48 | -0.52 |
| ff_hot_highbias | -127.52 | -121.50 | -113.53 | -107.47 | -101.29 | -92.38 | -84.00 | -92.36 | -0.02 |

The harmonics at 50 mVpp, model against extracted core:

| Corner | HD2 model (dB) | HD2 extracted (dB) | HD3 model (dB) | HD3 extracted (dB) |
|---|---|---|---|---|
| tt | -89.15 | -88.51 | -96.24 | -97.51 |
| sf_cold | -83.12 | -82.87 | -98.75 | -98.73 |
| ss_cold_lowbias | -85.15 | -84.56 | -92.00 | -92.04 |
| fs_hot | -94.88 | -93.84 | -101.40 | -104.48 |
| ff_hot_highbias | -93.44 | -92.67 | -99.04 | -103.93 |

The model reads 0.02 to 0.52 dB less THD than the extracted core at 50 mVpp, because its HD2 is 0.25 to 1.04 dB
low. Its HD3 is within 1.3 dB at tt, sf_cold and ss_cold_lowbias, and 3.1 and 4.9 dB high at fs_hot and
ff_hot_highbias. Below 50 mVpp the THD is almost all HD2 and falls by 6 dB for each halving of the level,
while HD3 falls by 12 dB.

Each level was also run with quad1 removed and both cubic terms made negligible, to read the floor of the
deck. That floor is -233.7 to -235.4 dB up to 50 mVpp, so even the smallest harmonic (HD3 of -160 to -169 dB
at 1 mVpp) stands well clear of it, and no level is near the numerical floor. At 100 mVpp the floor rises to
-155 to -160 dB, because the output swings to 0.2 V and reaches the soft corner of the model's swing limit.

### Yield

`make model-yield` (seed 1308) fitted the model again into its own folder and ran 30 mismatch samples of the
offset, cmrr and ac benches on the extracted core at tt,

```
signoff sim -j 2 signoff/ina.toml model --corner tt,sf_cold,ss_cold_lowbias,fs_hot,ff_hot_highbias --out build/records/yield/model
signoff sim -j 2 signoff/ina.toml offset --corner tt --samples 30 --at vcm=0.3,0.75 --out build/records/yield/offset
signoff sim -j 2 signoff/ina.toml cmrr --corner tt --samples 30 --at vcm=0.3,0.75 --out build/records/yield/cmrr
signoff sim -j 2 crossings/ina_mismatch.toml ac --corner tt --samples 30 --at vcm=0.3,0.75 --out build/records/yield/ac
```

and then simulated 200 model samples at every corner and common mode (`scripts/model_yield.py`). The ac run
goes through `crossings/ina_mismatch.toml` because only its record row keeps the gain samples. Each sample adds
to the fitted card an input offset, a relative change of gm1 and a common-mode leak added to kcm, each a
normal draw with the spread below. The CMRR bench gives magnitudes only, so the leak has a zero mean and the
RMS of 1 / CMRR over the 30 samples. The spreads come from tt and are used at every corner. Sample K is the
same set of three standard normal draws at every corner and common mode. Every sample is a closed-loop model
instance with its own card and divider. It is judged on the signed gain at 100 Hz, the offset at the DC
operating point and the CMRR at 50 Hz against the specification's limits (9.9 to 10.1 V/V, within 4 mV, at
least 70 dB).

| vcm (V) | Offset sigma (mV) | Gain sigma over mean | Common-mode leak, RMS |
|---|---|---|---|
| 0.30 | 0.3893 | 0.00226 | 2.089e-6 (113.6 dB) |
| 0.75 | 0.3891 | 0.00225 | 1.834e-6 (114.7 dB) |

| Corner | vcm (V) | Passed | Worst gain (V/V) | Worst offset (mV) | Lowest CMRR (dB) | Gain misses | Offset misses | CMRR misses |
|---|---|---|---|---|---|---|---|---|
| tt | 0.30 | 199/200 | 10.1037 | +1.198 | 101.8 | 1 | 0 | 0 |
| tt | 0.75 | 200/200 | 10.0801 | +1.194 | 102.4 | 0 | 0 | 0 |
| sf_cold | 0.30 | 198/200 | 10.1138 | +1.202 | 99.1 | 2 | 0 | 0 |
| sf_cold | 0.75 | 200/200 | 10.0759 | +1.196 | 99.2 | 0 | 0 | 0 |
| ss_cold_lowbias | 0.30 | 198/200 | 10.1141 | +1.200 | 99.4 | 2 | 0 | 0 |
| ss_cold_lowbias | 0.75 | 200/200 | 10.0781 | +1.195 | 99.5 | 0 | 0 | 0 |
| fs_hot | 0.30 | 200/200 | 9.9217 | +1.179 | 100.1 | 0 | 0 | 0 |
| fs_hot | 0.75 | 200/200 | 10.0807 | +1.181 | 100.7 | 0 | 0 | 0 |
| ff_hot_highbias | 0.30 | 200/200 | 10.0832 | +1.190 | 103.5 | 0 | 0 | 0 |
| ff_hot_highbias | 0.75 | 200/200 | 10.0810 | +1.189 | 104.5 | 0 | 0 | 0 |

Five of the 2000 sample runs miss, all on the gain's upper limit at vcm 0.30 V, where the nominal gain is
highest (10.02 at tt, 10.03 at sf_cold and ss_cold_lowbias). Sample 27 draws gm1 3.69 sigma high and misses
at all three (10.104 to 10.114), and sample 57 draws 3.12 sigma high and misses at sf_cold and ss_cold_lowbias
(10.101). No sample misses the offset or CMRR limit. The lowest gain (9.922 at fs_hot, vcm 0.30 V) is about
0.15 % lower than the transistors would give, because the model's nominal gain is low there. The model's
common-mode gain also carries gm1_cm times each sample's offset, so its CMRR is not set by the drawn leak
alone.

## Crossings

`make crossings` ran op (schematic), ac, loop and startup (1 us ramp) once at each crossing corner of
`crossings/ina_crossings.toml`, with the extracted core in every bench but op. It was run before the
shutdown mode and not repeated with its switches. The worst margin includes the
stacks' distance from their edge.

| Corner | vcm (V) | Worst margin (mV) | Output quiescent (uA) | Gain | Bandwidth (kHz) | Phase margin (deg) | Crossover (kHz) | Step gain | Bias ratio | Leg ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.30 | 26.3 | 6.71 | 10.028 | 77.7 | 78.5 | 60.5 | 10.015 | 1.000 | 3.9e-10 |
| ss_cold | 0.75 | 26.2 | 6.71 | 9.994 | 77.7 | 78.5 | 60.5 | 10.015 | 1.000 | 3.9e-10 |
| ff_hot | 0.30 | 22.0 | 5.80 | 10.011 | 40.3 | 79.6 | 32.4 | 10.007 | 1.000 | 1.5e-6 |
| ff_hot | 0.75 | 22.0 | 5.80 | 9.996 | 40.3 | 79.6 | 32.4 | 10.007 | 1.000 | 1.5e-6 |
| sf_hot | 0.30 | 29.3 | 8.66 | 10.015 | 84.1 | 76.9 | 62.7 | 10.008 | 1.000 | 1.1e-6 |
| sf_hot | 0.75 | 29.2 | 8.66 | 9.997 | 84.1 | 76.9 | 62.7 | 10.008 | 1.000 | 1.1e-6 |
| fs_cold | 0.30 | 15.1 | 4.66 | 10.028 | 38.0 | 80.9 | 31.5 | 10.015 | 1.000 | 1.4e-8 |
| fs_cold | 0.75 | 15.1 | 4.66 | 9.995 | 38.0 | 80.9 | 31.5 | 10.015 | 1.000 | 1.4e-8 |
| ss_hot | 0.30 | 41.0 | 9.37 | 10.014 | 85.7 | 77.0 | 64.1 | 10.008 | 1.000 | 3.2e-7 |
| ss_hot | 0.75 | 40.9 | 9.36 | 9.997 | 85.7 | 77.0 | 64.1 | 10.008 | 1.000 | 3.2e-7 |
| ff_cold | 0.30 | 3.5 | 4.24 | 10.029 | 37.1 | 80.8 | 30.7 | 10.015 | 1.000 | 2.9e-8 |
| ff_cold | 0.75 | 3.5 | 4.24 | 9.995 | 37.1 | 80.8 | 30.7 | 10.015 | 1.000 | 2.9e-8 |
| sf_cold_highrc | 0.30 | 3.6 | 3.83 | 10.031 | 38.0 | 81.0 | 31.5 | 10.017 | 1.000 | 3.0e-8 |
| sf_cold_highrc | 0.75 | 3.5 | 3.82 | 9.993 | 38.0 | 81.0 | 31.5 | 10.017 | 1.000 | 3.0e-8 |
| fs_hot_highrc | 0.30 | 33.1 | 6.43 | 10.000 | 41.2 | 79.6 | 33.1 | 10.004 | 1.000 | 4.3e-7 |
| fs_hot_highrc | 0.75 | 33.0 | 6.42 | 9.994 | 41.3 | 79.6 | 33.1 | 10.004 | 1.000 | 4.3e-7 |
| tt_1v62 | 0.30 | 22.7 | 6.06 | 10.021 | 54.5 | 79.1 | 43.2 | 10.011 | 1.000 | 7.0e-8 |
| tt_1v62 | 0.75 | 22.7 | 6.05 | 9.996 | 54.5 | 79.2 | 43.2 | 10.011 | 1.000 | 7.0e-8 |
| tt_1v98 | 0.30 | 22.8 | 6.64 | 10.020 | 54.5 | 79.2 | 43.3 | 10.011 | 1.000 | 8.5e-8 |
| tt_1v98 | 0.75 | 22.8 | 6.64 | 9.996 | 54.5 | 79.2 | 43.3 | 10.011 | 1.000 | 8.5e-8 |

No value lies outside its locked limit, and no block stops working. The smallest margin is the fold sinks'
at the cold corners with high resistors (3.5 mV above their 99 % edge at ff_cold and sf_cold_highrc). The
first run of this target, before the pairs were lengthened and the fold step retuned, read -4.2 mV there.

## Mismatch

`make mismatch` ran 30 fixed-seed samples of the cmrr bench at fs_hot and ff_hot_highbias, and of the ac bench
at the corner and common mode where the nominal gain lies furthest from 10, at commit 2a1e2f6 with every block
extracted. Only the devices of the blocks draw mismatch; the extracted wiring has none.

| Row | Corner | vcm (V) | Samples | Min | Max | Mean | Sigma | Limit | Misses |
|---|---|---|---|---|---|---|---|---|---|
| CMRR (dB) | fs_hot | 0.30 | 30 | 78.2 | 107.4 | 88.3 | 7.2 | at least 70 | 0 |
| CMRR (dB) | fs_hot | 0.75 | 30 | 108.7 | 135.2 | 122.1 | 8.6 | at least 70 | 0 |
| CMRR (dB) | ff_hot_highbias | 0.30 | 30 | 89.9 | 117.6 | 99.5 | 7.2 | at least 70 | 0 |
| CMRR (dB) | ff_hot_highbias | 0.75 | 30 | 109.3 | 133.1 | 121.8 | 7.4 | at least 70 | 0 |
| Gain (V/V) | ss_cold_lowbias | 0.30 | 30 | 9.9858 | 10.0998 | 10.0307 | 0.0271 | 9.9 to 10.1 | 0 |

The nominal gain was again furthest from 10 at ss_cold_lowbias with vcm 0.30 V (10.0315). The highest sample,
10.0998, lies 0.0002 V/V inside the limit. Before the blocks were drawn the same run read 9.9884 to 10.0734
(sigma 0.0248) and CMRR at least 76.6 dB at fs_hot, vcm 0.30 V.

In the earlier run the nominal gain was 10.0302 there. Pair A then runs at a lower Vsd than pair B, and its gm / Id is about 0.5 % higher, which degeneration reduces to +0.3 % of gain.
The gain sigma of 0.25 % comes mostly from the tails' current mismatch and the divider (0.12 %).

True-scale CMRR at vcm 0.30 V is lowest at fs_hot, where pair A has the least Vsd. The first circuit read 37.97
to 46.48 dB there in 30 samples (55.21 to 60.63 dB at ff_hot_highbias), with the corrected bench, before the
fold and replica repairs.

## Loop

The loop bench (Tian's method between DRIVE and OUT) against the ac bench, from the `signoff run` above.

| Corner | Crossover (kHz) | Phase margin (deg) | Loop gain at 200 Hz (dB) | Closed-loop bandwidth (kHz) |
|---|---|---|---|---|
| tt | 43.2 | 79.2 | 46.7 | 54.3 |
| sf_cold | 59.1 | 78.8 | 49.4 | 75.2 |
| ss_cold_lowbias | 32.8 | 81.5 | 44.3 | 39.0 |
| fs_hot | 60.5 | 76.1 | 49.7 | 82.8 |
| ff_hot_highbias | 59.2 | 76.0 | 49.5 | 81.1 |

The figures are at vcm 0.75 V. The closed-loop bandwidth is 1.19 to 1.37 times the crossover, as expected
for 76 to 82 deg of phase margin, so the probe measures the beta = 0.1 loop.

## Noise

The noise row reads 2.33 to 2.59 uVrms over the corners and both common modes (extracted core), under the
stretch limit of 3 uVrms. The per-device contributions are printed in each noise log of the run. They were
not regrouped by block for the extracted core, whose devices are numbered by the extraction.

## THD deck with a linear amplifier

`benches/thd.sp` was run once by hand at tt with `ina` replaced by a linear gain of 10 with a 50 kHz pole (not
a CI row, and the stand-in is not in the repository). `benches/fourier.py` read -235 dB, so the deck's step
and tolerance leave the -60 dB limit far above the numerical floor.
