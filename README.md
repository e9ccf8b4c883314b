# jamun-front instrumentation amplifier

A low-noise, gain-of-10 instrumentation amplifier for wearable ECG and EMG front ends, designed at transistor
level on the SKY130 PDK. It is a differential difference amplifier (DDA) closed by a 9:1 divider of matched
res_high_po units. Pair A takes the electrode difference and pair B takes the divided output against the
0.70 V reference, so the loop forces OUT - REF = 10 (INP - INN). Pair A never sees the feedback network, so
the input stays at the gates and the common-mode rejection depends on pair A alone. A shutdown pin turns
every branch off between recordings. With SERVO high, a DC servo takes the electrode offset on pair B, so the
electrodes can be DC-coupled.

```
            +---------------------------- ina_core -----------------------------------------+
 INP ------>|  ina_gm: pair A (INP, INN)           ina_fc: NMOS sinks and cascodes,          |
 INN ------>|          pair B (FB, REFB)    ==>    PMOS mirror (diode on FOLDB), class-AB    |--GP/GN--> ina_out --+--> OUT
 REF ---+   |  split cascoded tails, Rdeg          replica, output branch on FOLDA           |          class AB,    |
        |   +----------------------------------------------------------------------------+          Miller Cc    |
        |          ^ VBP VBPC VBN VBNC                                ^ VCP VCN (from ina_out)                    |
        |     ina_bias (beta multiplier, cascoded mirrors, start-up leg) <-- SDN, and SDNB to ina_out and ina_div |
        +---- REF <-- switch --- FOOT <-- 1 x Ru --- FB <-- 9 x Ru --- ina_div <-----------------------------+
                                  |                                                                          |
                 pair B's REFB <--+-- hold switch (SERVO low)                                                |
                 pair B's REFB <----- ina_servo: 1:3 attenuator <-- buffer <-- 200 pF integrator <-- OUT - REF -+
                                      (SERVO high)
```

## Blocks

| Block | File | Function | Ports |
|---|---|---|---|
| `ina_bias` | `cells/ina_bias.spice` | constant-gm beta multiplier on res_high_po, cascoded mirrors, start-up leg, VBNC from a replica of the fold sink stack, the SDN inverter and the shutdown switches of the bias lines | VDD VSS VBP VBPC VBN VBNC SDN SDNB |
| `ina_gm` | `cells/ina_gm.spice` | two pfet_01v8_lvt pairs (500/8 um), split tails with 4 um cascodes, 2 x 10 kOhm Rdeg per pair with the centre tap on the pair's n-well | VDD INP INN FB REF FOLDA FOLDB VBP VBPC |
| `ina_fc` | `cells/ina_fc.spice` | fold sinks (five 200/20 um nfet_01v8 in series), NMOS cascodes, low-voltage PMOS cascode mirror, replica floating pair, 10 pF copy of Cc from FOLDB to a quiet reference | VDD VSS FOLDA FOLDB GP GN VBP VBPC VBN VBNC VCP VCN REF |
| `ina_core` | `cells/ina_core.spice` | `ina_gm` and `ina_fc`, drawn as one matched core. Its REF port is pair B's reference gate, which `ina` drives from `ina_servo`, and REFC returns the copy of Cc, which `ina` ties to the divider's foot | VDD VSS INP INN FB REF REFC GP GN VBP VBPC VBN VBNC VCP VCN |
| `ina_out` | `cells/ina_out.spice` | Monticelli floating class-AB control with translinear stacks, common-source output, 2 x 5 pF Miller Cc on cap_mim_m3_1, both from GN to OUT, shutdown switches on GP, GN, VCP and VCN, and series cuts in the output pfet, the floating pfet and the VCN source | VDD VSS GP GN OUT VBP VBN VCP VCN SDN SDNB |
| `ina_div` | `cells/ina_div.spice` | ten 50 kOhm res_high_po units (1.41/214.6 um), nine to one, with dummies, and a 200/0.5 um nfet switch from the foot to REF | OUT FB FOOT REF VSS SDNB |
| `ina_servo` | `cells/ina_servo.spice` | DC servo: picoampere transconductor from OUT - REF onto 200 pF of cap_mim_m3_1, two-stage buffer, 3:1 attenuator of 50 kOhm units onto pair B's reference gate, hold and mode switches | VDD VSS OUT REF FOOT REFB VBP VBPC SERVO |
| `ina` | `cells/ina.spice` | top level (`ina_amp` brings out the output-stage drains apart from the feedback node, and the servo's supply apart from VDD, for the loop and servo benches) | VDD VSS INP INN REF OUT SDN SERVO |

The fold voltage is set from a replica of the sink stack, so V(FOLD) follows the stack's own saturation edge
over process and temperature. The top of the PMOS translinear stack is a copy of the mirror device, so V(GP)
sits at the mirror diode voltage and the replica floating pair in the diode branch runs in the state of the
class-AB pair.

Both halves of Cc sit on GN, which follows VSS, so they take no current from VDD. When the chip's ground
moves against the electrodes and REF, Cc would draw j omega Cc v(VSS) from the fold's output branch. A copy of
Cc (two 5 pF cap_mim_m3_1 units) from FOLDB, in the diode branch, to the divider's foot (the core's port REFC,
which sits on REF through the divider's switch) draws the same current, and the mirror cancels the two. It is placed on FOLDB, the cascode's low-impedance source, so that it adds no pole
near the loop's crossover.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V above VSS |
| VSS | supply | ground and substrate |
| INP, INN | input | electrode inputs at the gates of pair A, at 0.30 to 0.75 V. AC-coupled and biased from outside with SERVO low. With SERVO high they may be DC-coupled, and the servo holds OUT within 10 mV of REF with up to +200 / -150 mV between them at tt and at least +140 / -130 mV at every corner (vcm 0.75 V, `make servo-range`) |
| REF | input | output reference, 0.70 V from a low-impedance source. It carries the divider current (at most 1 uA of signal) and, through the divider's switch, 10 pF of the ground-cancelling capacitor to FOLDB. With SERVO high it also takes the servo attenuator's current (about 0.5 uA at 100 mV of DC difference), and the servo's 200 pF integrator capacitor returns to it. It draws only leakage in shutdown |
| OUT | output | OUT - REF = 10 (INP - INN), into 10 pF in parallel with 1 MOhm. High impedance in shutdown |
| SDN | input | CMOS level referred to VDD. High shuts the amplifier down, low turns it on. It must not float |
| SERVO | input | CMOS level referred to VDD. High turns the DC servo on, low holds it (the AC-coupled mode of the specification). It must not float |

## Shutdown

SDN high turns every branch off. In `ina_bias` the reference's pull-up path is cut, the start-up leg is held
off and every bias line is tied to its off rail. In `ina_out` GP and VCP go to VDD and GN and VCN to VSS, so
both output devices and the floating pair are off and OUT is high impedance. The low-threshold devices that
would still leak across the supply at 70 C each have a regular-threshold switch in series: the output pfet
and the VCN current source at their sources, and the floating pfet at its drain, where its switch is an nfet
gated by SDNB. The floating pfet's source sits at GP, only about 0.9 V above VSS at sf_cold, too little for a
pfet switch gated from VSS. In operation the source switches drop at most 0.6 mV and the drain switch
1.8 mV, which lies outside both translinear loops (`make op-table`). The switch at the foot of the divider
opens, so REF no longer loads OUT through the divider. The input pairs then float with their tails off, and
INP, INN, REF and OUT see only gate and junction leakage.

With SERVO low, pair B's reference gate is held on the foot of the divider, on the divider side of that switch. The loop
therefore sets OUT - FOOT = 10 (INP - INN), and the switch's own resistance (under 100 Ohm) only raises the
gain by Rsw / 10 Ru, about 0.02 %. A switch inside the divider would distort with FB's swing or couple VDD
from its gate onto FB (see `doc/notes.md`).

When SDN falls, the bias restarts through its start-up leg, as after a supply ramp. The `shutdown` bench
steps the inputs by 10 mV while the amplifier is off and reads the gain 1 ms after the wake.

## DC servo

With SERVO high, `ina_servo` integrates OUT - REF and moves pair B's reference gate (REFB) until OUT sits at
REF. A DC difference d between the inputs then settles with REFB at FOOT - d, so both pairs carry d and it is
never multiplied by ten. This is how current-feedback instrumentation amplifiers take electrode offset on their
feedback transconductor (the AD8232 datasheet, section "Eliminating electrode offsets"). Above the high-pass
corner, OUT - REF = 10 (INP - INN) as before.

The loop gain from REFB to OUT is 10, and the attenuator divides the servo's output by 3, so the corner is 3.3
times the integrator's unity-gain frequency. The integrator is a transconductor of about 110 pS on 200 pF of
cap_mim_m3_1. Its input pair runs at about 125 pA from a stack of the bias generator's VBP unit and a 20:1
mirror, and both branches are mirrored down by 16 onto the integrator node, so the corner follows the
constant-gm bias. A two-stage buffer copies the integrator node onto the attenuator with no level shift. The
attenuator's 133 kOhm at REFB keeps the rails off REFB, and its units sit in a well on REF. The attenuator
divided by 4 until the range at the 1.62 V corners ended near -90 mV (`doc/notes.md`).

With SERVO low, the hold switch ties REFB to FOOT, a second switch cuts the attenuator from REFB, and the
transconductor senses the buffer's output instead of OUT, so the integrator is held near REF, off it by the
transconductor's own offset. When SERVO rises, the attenuator puts a third of that offset on REFB, so OUT
steps by ten thirds of it, and the servo removes the step at its corner. Every locked row runs in this mode.
In shutdown the integrator capacitor, which returns to REF, keeps its charge.

The servo draws at most 1.9 uA and adds about 1.2 uA at tt. Its own rows are under Results, and the records of
range and settling in `doc/results.md`. After a power-up with REF already present, the integrator starts at
VSS in either mode and winds at the transconductor's few pA, so it takes many seconds to reach REF. Raising
SERVO in that time drives OUT to a rail. With SERVO high from the start, OUT stays far from REF for seconds as
well: the `servo_powerup` bench (a 1 ms VDD ramp with REF present, SERVO high and 100 mV of DC difference)
finds OUT still 470 to 696 mV from REF 1.5 s after the ramp at every corner. No fast restore is built yet.

The DC difference that the mode takes is bounded by pair A, which carries the whole difference through
20 kOhm of Rdeg, and by the buffer's swing, which must move three times the difference. Which of the two ends
each edge was not traced. `make servo-range` (at 94ba198, vcm 0.75 V, every block extracted, record
`doc/records/servo_range.csv`) finds the largest difference of each sign at which OUT stays within 10 mV of
REF and the gain within 1 % of 10:

| Corner | tt | sf_cold | ss_cold_lowbias | fs_hot | ff_hot_highbias |
|---|---|---|---|---|---|
| Range, + / - (mV) | 200 / 150 | 220 / 150 | 220 / 130 | 140 / 210 | 180 / 200 |

Every edge is set by the offset, and at ss_cold_lowbias the gain leaves 1 % at +230 mV as well. With the
attenuator at a quarter the range was +110 / -90 mV at worst, so the rows at -100 mV missed at
ss_cold_lowbias. The mode now takes +-100 mV at every corner, and the goal of +-300 mV is reached at no
corner.

## Results

The figures are from `signoff run signoff/ina.toml` in the clean-clone `.ci/run` at commit 94ba198, and the
power-up row from the same command at 46a780c, which read every other figure the same, with every block drawn
and extracted (capacitance only), over the five locked corners (tt, sf_cold, ss_cold_lowbias, fs_hot,
ff_hot_highbias) and input common modes of 0.30 and 0.75 V. The mismatch rows use 30 fixed-seed samples at tt.
The locked rows run with SERVO low. Every row of the specification is met. Six rows of our own for the servo
mode are not (below), so the run ends SIGNOFF OPEN with them in `signoff/pending`.

| Row | Limit | Worst (extracted layout) | Where |
|---|---|---|---|
| Closed-loop gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 and 10.032 V/V | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| -3 dB bandwidth | at least 2 kHz | 37.4 kHz | ss_cold_lowbias |
| Input-referred noise, 0.5 to 500 Hz | at most 5 uVrms | 2.58 uVrms | ss_cold_lowbias, vcm 0.75 V |
| THD, 50 mVpp at 200 Hz, vcm 0.75 V | at most -60 dB | -82.6 dB | sf_cold |
| CMRR at 50 Hz, 30 samples | at least 70 dB | 105.1 dB | tt, vcm 0.75 V |
| Input offset, 30 samples | within 4 mV | -0.97 mV | tt, vcm 0.30 V |
| Loop phase margin | at least 55 deg | 76.6 deg | ff_hot_highbias |
| Supply current at tt | at most 60 uA | 29.6 uA | tt |
| Transient gain at 100 Hz, signed | 9.9 to 10.1 V/V | 9.991 and 10.032 V/V | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| Step gain after a 1 us or 1 ms supply ramp | 9.9 to 10.1 V/V | 10.018 V/V | sf_cold |
| Bias current after the ramp over forced on | 0.95 to 1.05 | 1.000 | every corner |
| Start-up leg current over bias current | at most 0.01 | 1.1e-6 | ff_hot_highbias |
| Model gain minus transistor gain, 100 Hz (model against extracted layout) | -0.1 to 0.1 dB | -0.0126 dB | fs_hot, vcm 0.30 V |

The stretch rows are met too (noise 2.58 uVrms against 3, CMRR 105.1 dB against 90).

Rail rejection, the step response and the shutdown mode are rows of our own, not of the specification. The
psrr bench drives VDD with 1 V of ac, and then the chip's VSS against the outside ground that REF, the inputs
and the load return to. Each input is fed through 1 MOhm, as dry electrodes are. The bench refers OUT - REF to
the input by the differential gain at the same frequency. The shutdown supply current is read twice: at tt
after 11.8 ms of shutdown in a transient, and at every corner from the operating point with SDN high, where
the pin currents are read too, with OUT held at 0.7 V. From the same whole run, at the five corners and both
common modes (extracted layout):

| Row | Own target | Worst | Where |
|---|---|---|---|
| Input-referred rejection of VDD at 50 Hz | at least 80 dB | 89.75 dB | fs_hot, vcm 0.30 V |
| Input-referred rejection of VDD at 1 kHz | at least 70 dB | 83.85 dB | ss_cold_lowbias, vcm 0.30 V |
| Input-referred rejection of VSS at 50 Hz | at least 80 dB | 102.4 dB | fs_hot, vcm 0.75 V |
| Input-referred rejection of VSS at 1 kHz | at least 70 dB | 92.88 dB | ss_cold_lowbias, vcm 0.75 V |
| Overshoot of a 0.5 V output step, either edge | at most 5 % | 0.002 % | ff_hot_highbias |
| Supply current with SDN high, tt | at most 50 nA | 0.39 nA | tt |
| Supply current with SDN high, every corner | at most 100 nA | 29.7 nA | fs_hot |
| INP, INN, REF and OUT current with SDN high | at most 1 nA | 0.19 nA | ff_hot_highbias |
| Gain 1 ms after SDN falls, signed | 9.9 to 10.1 V/V | 9.991 and 10.032 V/V | fs_hot and ss_cold_lowbias, vcm 0.30 V |
| Time from SDN falling to within 1 % of the final gain | at most 1000 us | 207 us | ss_cold_lowbias, vcm 0.30 V |
| Bias current after a wake over forced on | 0.95 to 1.05 | 1.000 | every corner |
| Start-up leg current over bias current after a wake | at most 0.01 | 1.6e-6 | ff_hot_highbias |

The VSS rejection at 1 kHz is 92.9 dB worst with every block extracted, against 76.2 dB when only the core was
drawn. Magic extracts about 4 % of a cap_mim_m3_1's value between its metal4 contact and its bottom plate,
although the capm plate lies between them. The cancelling copy of Cc in the core (437 fF of excess on FOLDB)
and Cc itself in the drawn output stage (455 fF between GN and OUT) now carry the same excess, so they still
cancel. With the core alone extracted, the copy alone carried it. In the review's trial (design review H5),
removing both excesses from the netlists gives 90.75 dB at ss_cold_lowbias. Since the output stage's series cuts, the
shutdown current is at most 29.7 nA at every corner (877 nA at fs_hot before), and OUT held at 0.7 V draws at
most 0.07 nA. `doc/results.md` gives every figure at every corner.

The rows of the servo mode are our own too. They come from the same whole run at 94ba198, with every block
extracted, SERVO high and DC-coupled inputs. Offset, gain, corner and noise are read at DC differences of -100
and +100 mV, and the CMRR, the rail rejection and the servo's current at -100, 0 and +100 mV.

| Row | Own target | Worst | Where |
|---|---|---|---|
| OUT - REF at the servo's equilibrium | within 10 mV | -5.24 mV | ff_hot_highbias, -100 mV, vcm 0.30 V |
| Gain at 100 Hz on top of the DC difference, signed | 9.9 to 10.1 V/V | 9.997 and 10.052 V/V | fs_hot, +100 mV and sf_cold, -100 mV, vcm 0.30 V |
| High-pass -3 dB corner | 0.05 to 1 Hz | 0.207 to 0.415 Hz | ss_cold_lowbias and fs_hot |
| High-pass -3 dB corner at tt | 0.05 to 0.5 Hz | 0.288 Hz | tt, -100 mV |
| Input-referred noise, 0.5 to 500 Hz, over the 100 Hz gain | at most 5 uVrms (stretch 3) | 3.74 uVrms (stretch not met) | ss_cold_lowbias, -100 mV, vcm 0.75 V |
| Servo current from VDD | at most 2 uA | 1.85 uA | fs_hot |
| Total supply current with the servo on, tt | at most 35 uA | 29.61 uA | tt |
| Closed-loop peak of the servo's buffer | at most 1.2 | 1.130 | ff_hot_highbias, -100 mV |
| CMRR at 50 Hz, servo on | at least 90 dB | **49.3 dB, not met** (104.7 dB with no difference) | fs_hot, +-100 mV, vcm 0.30 V |
| Rejection of VDD at 50 Hz / 1 kHz, servo on | at least 80 / 70 dB | **54.2 / 52.4 dB, not met** (90.9 / 75.4 dB with no difference) | sf_cold, -100 mV, vcm 0.30 V |
| Rejection of VSS at 50 Hz / 1 kHz, servo on | at least 80 / 70 dB | **46.0 / 45.7 dB, not met** (73.4 / 67.3 dB with no difference) | fs_hot, +100 mV, vcm 0.75 V |
| OUT within 10 mV of REF after a 1 ms VDD ramp, SERVO high, 100 mV of DC difference | within 1 s | **not within the 1.5 s run, not met** (OUT - REF -470 to -696 mV at its end) | every corner, vcm 0.75 V |
| OUT - REF and gain at +-300 mV, printed only | within 10 mV, 9.9 to 10.1 V/V | 0.60 to 1.18 V from REF; gain near 0, or 9.39 to 10.24 V/V where OUT is still within its swing | every corner |

Six servo rows miss and are in `signoff/pending`. The integrator winds from VSS after power-up at the
transconductor's few pA, and no fast restore is built yet (design review H1). With a DC difference d, pair A
carries d through 20 kOhm of Rdeg on 2.5 uA tails, so at 100 mV its two devices run at 3.9 and 1.2 uA at tt
(schematic cells). Its drains and tails then turn the common mode and either rail into a differential current.
Returning d / Rdeg into the two ends of Rdeg keeps the devices at equal current, and cascodes whose gates
follow the pair's source common mode hold their Vsd, but five recorded attempts (`doc/notes.md`) have not
brought the rejection up to 90 dB at both common-mode ends of even one corner. The correction current reaches
the input through Rdeg, so it must move by under 0.05 % per volt of either rail or of the common mode, and at
vcm 0.75 V, +100 mV and 1.62 V the balanced pair's source sits 0.18 V below VDD, too little for its tail and
any source of correction current. With no DC difference only the VSS rows miss, by the 75 fF from the
integrator node to the supplies, which reach REFB at Cp / 3 C since the attenuator divides by 3. Dividing by 3
instead of 4 took the offset, corner and noise rows at ss_cold_lowbias and -100 mV, where the servo had
reached the end of its range, into their limits, and cost 2.3 dB of that VSS rejection. `doc/results.md` gives
every figure at every corner, the 30-sample record of the CMRR at +-100 mV (`make servo-cmrr`) and the range
and settling records. `make servo-range`, rerun with every block extracted at 94ba198, finds that the servo
holds OUT within 10 mV of REF up to +200 / -150 mV at tt and +140 / -130 mV at the worst corners (fs_hot and
ss_cold_lowbias), and `make servo-settle`, taken with the 100 pF integrator and not rerun, that OUT is back
within 10 mV of REF 2.8 s after a 50 mV step at tt and 20 us after a 1 V overload of 10 ms. With the 200 pF
integrator the review of the drawn amplifier read 5.86 s for that step at tt (design review H1).

Two records use the Verilog-A model, fitted at each corner from the same blocks before the shutdown switches
were added. A 200-sample yield sweep at each locked corner and both common-mode ends (`make model-yield`, seed
1308) passed 1995 of 2000 sample runs against the gain, offset and CMRR limits. The five misses are gains of
10.101 to 10.114 V/V at vcm 0.30 V, from two samples whose gm1 draws are 3.1 and 3.7 sigma high. The model's
THD at 50 mVpp is within 0.52 dB of the extracted core's at every corner, and it is -80.4 dB at 100 mVpp at
tt (`make model-thd`).

The CMRR figures are true scale, each output divided by its own input amplitude. `signoff/pending` holds the eight
servo rows, and every row of the specification is met. The datasheet is `doc/datasheet.md`. The operating-point
table, the crossing, mismatch and model records, the model check and the loop checks are in
`doc/results.md`, and design failures met on the way in `doc/notes.md`.

## Model

`model/ina_dda.va` is a Verilog-A model of the DDA for OpenVAF and ngspice. Each port has its own
transconductance with a bounded cubic term, port 1 also has an input offset, a common-mode leak, a
transconductance that moves with the input common mode and the even-order difference of the two ports, and
the noise is white plus flicker at the input. A dominant and a second pole lead to an output with its own
resistance and swing limits. `model/ina_model.spice` closes it with the kit's divider `ina_div`, so the
divider's noise and loading come from the kit.

`model/fit.py` fits every parameter at one corner from runs of the blocks, never of `ina`:

- the closed-loop operating point, the output swing and the loop gain of the four blocks (`fit_loop.sp`),
- slow ramps of each port, of both together and of the output stage, with GP, GN and OUT held at that
  operating point (`fit_gm.sp`),
- `.noise` with a noiseless divider of the kit's resistance (`fit_noise.sp`).

It writes the `.model` card into the run folder. The `model` bench of `signoff/ina.toml` runs it at every
corner and prints `gain_error_db`, the model's closed-loop gain at 100 Hz minus that of the whole amplifier,
the worse of the two common-mode ends. The model's THD against input level and a 200-sample yield sweep are
make targets (below), and the fitted parameters of each corner are in `doc/records/model_fit.csv`.

## Layout

Every block is drawn by a short script of its own in `layout/` (`ina_core.py`, `ina_bias.py`, `ina_out.py`,
`ina_div.py`, `ina_servo.py`). Each writes a Magic script that places units from the kit's device generators,
paints straight wires and labels the ports on metal. `make layout` draws them all into `build/layout/`,
`make layout-BLOCK` draws one, and `make build` depends on `make layout`. The common rules are:

- Wide MOS devices are split into fingers that the schematic gives too, so that no diffusion lies more than
  15 um from a tap (LU.2, LU.3). Matched devices are drawn as two-finger units (source, drain, source).
- Every array has its own tap ring, a dummy unit at each end of its rows, and tap strips and columns between
  the units.
- Metal1 stubs run from each terminal to metal2 tracks beside the row. Nets that leave a row go to metal3
  spines in a channel beside the arrays, and the ports are labelled on those spines.

The blocks differ as follows.

- `ina_core`: pair A and pair B are each two rows of four units in common centroid (ABBA over BAAB), each in
  its own n-well tied to its Rdeg centre tap. The four tails are one common-centroid array with their
  cascodes in the row below. Each sink stack level holds its A and B devices in one row (ABBA), and the five
  rows are mirrored below (BAAB), so every sink shares the array's centroid. The mirror halves alternate,
  and the fold cascodes and the replica NMOS sit in a small substrate array beside them. Each n-well array
  has a substrate guard ring tied to VSS. Over pair B the FB and REF tracks lie next to the units and the
  input tracks furthest away. The two inputs are drawn alike: each input spine runs between two VSS spines,
  a second track of pair A's well runs outside the input tracks in every band, and the inputs trade places
  in every second band, so each couples to VDD, VSS and both wells as the other does. Nets that never meet
  share a spine slot. The two 5 pF units of the ground cancellation are stacked beside the
  mirror, over its tracks.
- `ina_bias`: the four 160/10 um mirror units are one row mirrored about its centre, with the cascodes in the
  row below. The five NMOS stacks alternate in two rows, and the thirteen reference units and the leg
  resistor form one matched row whose units alternate in direction, so each joint is a short metal1 bar.
- `ina_out`: the floating PMOS and its translinear copy xp2 are interdigitated (ABBA), xn2 stands beside xfn
  and xn1 beside xon. The two 5 pF Miller units sit beside the floating pair. The output pfet's series cut
  shares its row, the VCN source's cut stands beside the PMOS shutdown switches, and the floating pfet's nfet
  cut beside the NMOS ones.
- `ina_div`: the ten units and four dummies stand in one row. The FB-to-FOOT unit is at slot 0 and the nine
  others at -5 to -1, +2, +3, +4 and +6, which sum to zero, so a linear gradient leaves the 9:1 ratio
  unchanged to first order. Two dummies fill the holes. The chain runs as a serpentine and the switch sits
  beside the row in the same substrate ring.
- `ina_servo`: the integrator is one MIM plate of 316.2 um, whose edge couples least to the substrate, with
  Cc below it. The attenuator's twelve units and their dummies stand in one row over an n-well tied to REF,
  tapped with eight units above REFB and four below. The buffer's input pair and
  cascodes have their own n-well on the tail, and the transconductor's pair is interdigitated.

Each block has a configuration of its own, `signoff/BLOCK.toml` (kind analog), which holds it to DRC, LVS and
the whole amplifier's signed transient gain (`benches/tran.sp`) with that block extracted and the other
blocks from their schematics. `signoff/ina.toml` simulates every block extracted. The routes between the
blocks are not drawn, so the wire loads in `cells/ina.spice` stand for them. The pictures in `doc/` are
rendered from the GDS by `layout/picture.py` (`make picture`, with KLayout's Python).

| Block | DRC (KLayout and Magic) | LVS | Area (um2) | Gain row with the block extracted (V/V) | Layout fault |
|---|---|---|---|---|---|
| `ina_core` | clean | match | 256,344 | 9.991 to 10.032 | `pair_a_drain_on_folda`, caught by LVS |
| `ina_bias` | clean | match | 143,667 | 9.991 to 10.032 | none |
| `ina_out` | clean | match | 64,013 | 9.991 to 10.032 | none |
| `ina_div` | clean | match | 23,729 | 9.991 to 10.032 | `div_tap_8_2` (FB tapped at 8:2), caught by LVS |
| `ina_servo` | clean | match | 248,576 | 9.991 to 10.032 | `servo_tap_9_3` (attenuator tapped at a quarter), caught by LVS |

All five are from `signoff run signoff/BLOCK.toml` in the clean-clone `.ci/run` at commit 94ba198, each SIGNOFF PASS, at the five corners and
both common-mode ends. The wiring capacitance of each block and the coupling in the redrawn core are in
`doc/results.md`.

## Running

The sign-off command `signoff` is required and must be installed on the machine; it is not part of this
repository. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure
is on the pending list. ngspice, OpenVAF, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT` are
also needed, with Python 3 and its venv module (Debian's python3-venv).

```
make venv
make check
```

`make venv` installs numpy, pytest and matplotlib into a virtual environment under `build/venv`, because a
system Python may refuse `pip install` (PEP 668). Every make target runs Python from there, and puts it first
on PATH for the scripts that `signoff` calls.

`make check` runs the unit tests of the project's own measurement code, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. On this project's 8-core machine a clean-clone
`.ci/run` with an empty HOME took 20.1 minutes (1206 s) at commit fa17dac. Of that, `signoff/ina.toml` spent
786 s on its rows and 178 s on its seven planted faults. signoff runs the faults at once, each in a copy of
its own on one core, and extracts every drawn block again in each copy. Each fault's build redraws only the
block that its patch changes, and each fault is aimed at a short row: an `.op`, an `.ac` or a typical-corner
row where one catches it.

`make op-table` prints the operating-point margins of every device at every corner (recorded in
`doc/op_table.txt`). While designing, a single bench runs with `signoff sim signoff/ina.toml BENCH --corner tt`.

Seven record runs stand outside `make check`, because no locked row depends on them. Each empties its own
folder under `build/` first and fails when a run or a figure is missing. The two model records also rewrite
their files in `doc/records/`, which `make datasheet` reads.

| Target | Runs | Prints |
|---|---|---|
| `make crossings` | op, ac, loop and startup (1 us ramp) at the ten corners of `crossings/ina_crossings.toml`, vcm 0.30 and 0.75 V | one row per corner and common mode, with every value outside its locked limit marked |
| `make mismatch` | 30 samples of cmrr at fs_hot and ff_hot_highbias, and of ac where the nominal gain lies furthest from 10 | count, range, mean, sigma and misses of each |
| `make modcheck` | the op deck at the five locked corners, rerun without `ng_nomodcheck` | BSIM's fatal parameter errors, or that the check passed; fails on any |
| `make model-thd` | the model fit and the thd bench at the five locked corners, then the fitted model (`benches/thd_model.sp`) at 1 to 100 mVpp | THD, HD2 and HD3 of the model at each level beside the extracted core's at 50 mVpp; writes `thd_level.csv` and `model_fit.csv` |
| `make ground-mismatch` | 30 samples of the psrr bench at tt, vcm 0.30 and 0.75 V | count, range, mean, sigma and misses of the VSS rejection at 50 Hz and 1 kHz |
| `make servo-cmrr` | 30 samples of the servo bench at tt, vcm 0.30 and 0.75 V, -100 and +100 mV | count, range, mean, sigma and misses of the CMRR at 50 Hz with SERVO high |
| `make model-yield` | the model fit at the five locked corners, 30 samples of offset, cmrr and ac at tt, then 200 model samples at each corner and common mode | passed samples, seed and the worst gain, offset and CMRR; writes `yield.csv` |
