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

## Pair A at the edge of the fold at fs_hot

At fs_hot (fast PMOS, slow NMOS, 70 C, 1.62 V) with vcm 0.30 V, pair A had 0.107 V across it and the gain
read 9.576. Its |Vgs| falls to about 0.2 V there, while V(FOLD) followed the overdrive of a weak VBNC diode
and rose to 0.40 V. The gain loss is pair A's own output conductance, which grows as exp(-Vsd / Ut). Three
changes fixed it:

- VBNC is now a dense diode on a replica of the sink stack that runs at 95 % of the sink density, so V(FOLD)
  follows the stack's own edge instead of a diode's overdrive.
- The sinks are 200/20 um (flicker current noise does not depend on W at a fixed current), which lowers the
  stack edge by about 60 mV at fs_hot.
- The pairs are 500/8 um, which raises |Vgs| by about 35 mV at fs_hot. Pair A's true-scale CMRR at fs_hot,
  vcm 0.30 V, rose from 71.6 to 77.8 dB (worst of 30 samples) with it.

The window is narrow. V(FOLD) ends 3 mV above the stack edge at ff_cold and 40 mV above it at fs_hot, and
the step of the VBNC diode grows with temperature.

## Long tail cascodes took the tails' headroom

Lengthening the tail cascodes to 4 um raised their |Vgs|, and with the old VBPC diode the tails kept only
21 mV of margin at tt. The VBPC diode went from 44/10 to 22/10 um. The tail and mirror Vsd is squeezed from
two sides: the tail stack at sf_cold with vcm 0.75 V, and the low-voltage mirror at fs_hot, where the mirror
device's |Vgs| is only about 0.3 V. The mirror went to 200/10 um (higher |Vgs|) and its cascodes to 120/2 um.

## Replica floating pair

The replica pair in the diode branch was in triode with no NMOS current, because the mirror diode sat about
65 mV above V(GP). The top of the PMOS translinear stack (xp1) is now a half-width copy of the mirror device
at the same current density, so the translinear loop puts V(GP) at the mirror diode voltage. xop was widened
to 100/2 um so that the PMOS and NMOS loops agree on the split of the floating pair's current. V(dp) - V(GP)
and V(dn) - V(GN) are now within 20 mV at every locked corner.

## Bias collapse from a blanket width change

Doubling every 14.3 um stack unit in `ina_bias` to follow the wider sinks also changed the beta multiplier's
own stack, whose 3.7 to 1 ratio sets the current. The tail current fell from 2.5 to 0.7 uA. The op table
showed it at once. Only the VBN generator and the VBN loads were meant to change.

## Stack margin by sweep was too slow

The first stack-margin measurement swept a copy of the sink stack with `dc`. Each point re-solved the whole
amplifier through gmin stepping, and one corner took over ten minutes. The op bench now holds 29 copies at
fixed offsets from V(FOLDA) and reads the edge from a single operating point.

## Sink fingers too wide for the tap rule

Sinks drawn as 50 um fingers put the middle of a drain more than 15 um from any tap (LU.2). They are drawn
and listed as 25 um fingers.

## CMRR bench read 6 dB high

The cmrr bench drove 1 V differential and 0.5 V common mode and divided the outputs directly. It now divides
each output by its own input amplitude, and a test runs the bench on a linear stand-in with a known leak.

## Start-up pull-ups on a rejected model bin

The pull-ups were pfet_01v8 0.42/20 um, whose ss bin has a negative Pclm. signoff sets `ng_nomodcheck`, so
the runs went on. They are 0.55/20 um now, and `make modcheck` reruns the op deck at every locked corner with
the check on.

## Servo mirrors on a rejected model bin

The servo's transconductor mirrors (`xload_ref`, `xload_sense`, `xsource`, `xcopy`) had 1 um fingers of
pfet_01v8 at L = 10 um, and the kit's ss bin for 1 um at L = 8 um and over has a negative Pclm. The op deck at
ss_cold_lowbias, run by hand without `ng_nomodcheck` at 14f495a, stopped with `Fatal: Pclm = -0.00876203 is
not positive` for `xservo.xcopy`, so the servo had been simulated on a rejected bin at that corner since it
was added, and the record of `make modcheck` was older than the servo. A single-device deck at each locked
corner passed 0.84, 1.26, 1.5 and 2 um and failed 1 um at L = 8, 10 and 20 um, at ss only. The fingers are
0.84 um now, with the ratio of 16 kept, and `make modcheck` passes at every corner.

## Model fit: held-output sweeps fell back to gmin stepping

The transconductance fit first swept each input port with `dc` while GP, GN, FB and OUT were held at their
closed-loop operating point. Every point of that circuit failed Newton and went through gmin stepping, so one
sweep took three minutes. The fit now ramps the ports slowly in a transient, up and down, which reads the same
gm within 0.01 % and takes seconds per corner.

## Model fit: even-order terms of a single port

Driven alone, each port sends its whole signal through the fold and the mirror. Their even-order terms then
appear in both ports with opposite signs, and the fitted quadratic terms predicted an HD2 of -75 dB at tt
against -88.5 dB in the transistors. The fit now also ramps both ports together, as in the loop, and takes the
quadratic difference from that ramp. The model's HD2 at 50 mVpp is then -89.1 dB at tt.

## Model fit: flicker noise is not 1/f

With a 1/f flicker term the fitted noise density missed the transistors' by up to 13 % at 0.5 Hz and 10 % at
50 Hz. The density falls as 1/f^0.855 at every locked corner, so the model has a flicker exponent. The model's
noise from 0.5 to 500 Hz is then 2.555 uVrms at tt, as in the noise row.

## Model and transistors in one deck

The first comparison deck held the whole amplifier and the closed-loop model side by side. At vcm 0.30 V its
operating point failed gmin and source stepping and settled with the bias off, so the transistors read a gain
of -0.03. Each circuit now has its own deck.

## Open-loop gain read at the FB pin

Read at the FB pin, the open-loop gain rose again above 300 kHz, because the divider and pair B's gate
capacitance form a pole that the loop gain contains and the pin voltage does not. The fit now takes the loop
gain over the divider ratio, so the model's second pole holds the divider pole as well.

## Supply rejection through the Miller capacitor on GP

With Cc split between GP and GN, the input-referred PSRR at 1 kHz was 56.4 dB at ss_cold_lowbias and 58.9 dB
at tt, falling 20 dB a decade from below 50 Hz. The class-AB loop holds VDD - V(GP) constant, so GP follows
VDD and the first stage must supply j omega Cc vdd through the 5 pF half on GP. Both halves now sit on GN,
which is referred to VSS. From `signoff sim signoff/ina.toml psrr` (extracted core) the PSRR at 1 kHz is now
83.0 dB at ss_cold_lowbias and 86.9 dB at tt. The phase margin rose by 1 to 2 deg and the bandwidth fell by
about 3 %. A +-40 mV input step at tt and ss_cold_lowbias settles to 1 % in 14.3 to 20.6 us, with rise and
fall within 1 % of each other and no overshoot, so the output follows the closed-loop pole and never slews.
Cascode compensation into the fold was not tried, because FOLDA is not a port of the drawn core.

## Python on a fresh machine

A system Python marked externally managed (PEP 668) refused `pip install`, so the set-up failed on a fresh
Debian system. The packages now go into a virtual environment under `build/venv`, which every make target
uses.

## Bias reference stack below its own edge

The reference stack of `ina_bias` runs at twice the fold-sink density with one IR drop more on its gate, and
it carried 98.1 to 98.4 % of its saturated current at tt, sf_cold and fs_hot. The diode-side cascode
`xcasc_right` had 0.112 V across it at fs_hot, against 4 Ut. The left NMOS cascode is now six units wide, so
its lower Vgs lifts the stack's drain, and the diode-side PMOS cascode is half a unit, so its larger Vsg
leaves it more Vds. The wide stack was retrimmed from 53 to 52.5 um for the mirror error that the second
change leaves. From `signoff sim signoff/ina.toml bias` at the five corners (schematic bias generator), the
reference stack now sits 31 to 45 mV above its 99 % edge and the cascode 29 to 496 mV above 4 Ut, with a
reference current of 1.01 uA at tt.

## Shutdown pin currents read the floating pairs settling

The first shutdown bench read the pin currents 0.4 ms after SDN rose, and saw 25 nA at INP and 39 nA at REF at
fs_hot. A DC operating point with SDN high gives no current at all into those gates. With the tails and the
sinks off, the sources and drains of both input pairs float, and the tail leakage charges them for several ms
at 70 C. Their displacement current reaches the pins through the large gate capacitance of the pairs, and at
ff_hot_highbias it holds near 5 nA for about 6 ms before it falls below 1 pA. The bench now keeps SDN high for
11.8 ms and reads the currents over the last millisecond.

## Shutdown current at 70 C

In shutdown the floating pair sits between GP at VDD and GN at VSS. Its pfet `xfp` (480/1 um,
pfet_01v8_lvt, sized for weak inversion) is off with no gate drive, but at 70 C it leaks 0.77 uA across the
whole supply. With only the tt row in place the shutdown current read 877 nA at fs_hot and 299 nA at
ff_hot_highbias, against 2.6 nA at tt. `xop`, with GP on VDD, also put 64.5 nA into the load, so OUT sat at
64 mV. An earlier note held that a switch in series with the floating pair would sit inside the class-AB
loop. A series switch carries the pair's own 1 uA and drops well under 1 mV, so the loop does not notice it.

- First cut: a 20/0.5 um pfet_01v8 gated by SDN at the source of `xfp`, and a copy at the source of `xp2` to
  keep the translinear loops matched. At sf_cold GP sits 0.91 V above VSS, so a pfet gated from VSS barely
  turns on. The floating pair's current fell from 0.87 uA to 5.7 nA, and the VCP stack lost 197 mV of
  margin (`signoff sim signoff/ina.toml op --schematic`).
- Fix: the floating pair is cut at the drain of `xfp` by a 20/0.5 um nfet_01v8 gated by SDNB. Its drop is
  outside both translinear loops, so `xp2` needs no copy. `xop` and `xns` have 200/0.5 and 40/0.5 um
  pfet_01v8 cuts at their sources, with the whole supply as gate drive. With 100/0.5 and 4/0.5 um cuts the
  output quiescent current fell by 3.5 to 7.4 % and the current of `xns` by 5 %. The sizes drawn move both
  by under 1.1 % at every corner.
- Schematic blocks, every corner: the shutdown current is at most 29.4 nA (fs_hot) and OUT held at 0.7 V
  draws at most 0.07 nA. The loop's phase margin moved by under 0.4 deg and its crossover by under 1.6 %.

The `shutdown_op` bench reads these from `.op` with SDN high throughout. With `.option gmin=1e-16`, as the
servo benches use, the operating point failed at the cold corners and fell back to a transient one that read
microamperes. The bench keeps the default gmin, which puts at most a few pA on any pin.

## Divider switch distorts

The first divider switch (`xon_div`, nfet 20/0.5 um at the FB end of the upper arm) lowered the 200 Hz THD
from -82.6 dB to -73.3 dB at ss_cold_lowbias (`signoff run signoff/ina.toml`, schematic blocks). At 1.62 V its
gate has little overdrive over FB, so its resistance is near 650 Ohm and moves with the 50 mVpp on FB. Moving
it to the REF end of the lower arm took the swing off its source, but its resistance then adds to the lower
arm and cost 0.8 % of gain at fs_hot (9.911 V/V at vcm 0.30 V). The switch is back at the FB end, 200 um wide.
From `signoff sim signoff/ina.toml thd` and `tran` at the five corners (schematic blocks), the THD is at most
-81.4 dB (sf_cold) and the gain 9.991 to 10.032 V/V, against 9.989 to 10.030 V/V without a switch.

The 200 um switch at FB then cost 12 dB of supply rejection at 1 kHz (74.9 dB at tt in the whole run): its
gate sits on SDNB, which is VDD, and about 0.8 pF of gate overlap and channel charge couples VDD straight
onto FB, a 45 kOhm node at the gate of pair B. The switch now sits at the foot of the divider with REF on
its drain, and pair B's reference gate senses the foot (`ina_div` port FOOT) instead of REF. The foot is
held by the switch's own resistance of under 100 Ohm, so the gate coupling no longer matters, and the
loop sets OUT - FOOT = 10 (INP - INN). REF is off by only Rsw / 10 Ru of the output. From
`signoff sim signoff/ina.toml psrr`, `thd` and `tran` at the five corners (schematic blocks), the supply
rejection at 1 kHz is back at 83.1 dB worst (ss_cold_lowbias), the THD at most -82.6 dB and the gain 9.991
to 10.031 V/V.

## Ground rejection of the Miller capacitor on GN

With both halves of Cc on GN, ground bounce reached the input at 50.8 dB at 1 kHz at ss_cold_lowbias and
53.2 dB at tt (`signoff sim signoff/ina.toml psrr`, schematic blocks, with the bench now moving the chip's
VSS against the outside ground). xon holds GN a fixed Vgs above VSS while the loop holds OUT at REF, so the
fold's output branch must supply j omega Cc v(VSS).

We chose to cancel that current rather than move Cc. A copy of Cc (two 5 pF cap_mim_m3_1 units) runs from the
diode branch of the fold to REF, which is quiet against the outside ground. The diode branch follows VSS
exactly as GN does, so the copy draws the same current, and the PMOS mirror subtracts it from the output
branch. The other choice, indirect compensation into the fold, would rebuild the whole compensation and the
class-AB loop's behaviour under slewing, and a cancellation adds no current source on GN or GP.

The copy first went on dn, the drain of the diode-branch cascode. It cancelled well (83.8 dB worst at 1 kHz),
but dn is held only by the replica pair's 1 / gm, about 45 kOhm, and 10 pF there put a mirror pole near
350 kHz. The phase margin fell from 77 to 68 deg at ff_hot_highbias, and a 0.5 V output step overshot by 10.8 %
at ff_hot_highbias and 7.7 % at fs_hot on the rising edge (`signoff sim signoff/ina.toml step`). On FOLDB, the
cascode's source, the same capacitor sees about 17 kOhm and the step shows no overshoot at any corner. On the
schematic core at the five corners and both common modes, the VSS rejection at 1 kHz is then 91.1 dB worst
(ss_cold_lowbias), VDD 85.8 dB, and the phase margin at least 76.7 deg.

## DC servo

The servo integrates OUT - REF on 100 pF and moves pair B's reference gate (REFB) through a 4:1 attenuator,
so a DC difference d between the inputs is carried by both pairs and OUT returns to REF. Each entry below was
seen in `signoff sim signoff/ina.toml servo` (and `psrr`, `servo_noise`) at the five locked corners, with the
extracted core and the other blocks from their netlists.

- The cancelling capacitors of the core returned to the core's REF port, which is pair B's reference gate.
  Driven from the servo's attenuator (about 100 kOhm), their 10 pF would carry j omega C v(VSS) onto REFB, about
  2.4 mV per volt of VSS at 1 kHz. The core now has a port of its own for them (REFC), tied to FOOT at the top
  level, and the drawn core routes them to it. DRC and LVS of the core are clean.
- A gm-C integrator with a source follower onto the attenuator left no room below REF: the follower's |Vgs| is
  0.46 V at sf_cold, and the integrator node cannot go below 0.1 V, so with 8:1 attenuation the output offset
  was 35 mV at +50 mV. A two-stage buffer without level shift replaced it, and the attenuation went down to
  4:1, so the integrator node swings 4 d around REF and the buffer's PMOS pair keeps its tail at sf_cold.
- Low-threshold pfets in the picoampere mirrors leaked 56 pA per um with no gate drive at ff_hot_highbias, so the
  mirror diodes sat 10 mV below VDD and the offset at -50 mV was -51 mV. The mirrors are now regular-threshold
  pfets, which leak 3e-17 A there.
- The buffer's input pair in weak inversion couples its gate to its well through about 100 fF. With the well on
  VDD, 100 pF of integrator still let VDD and VSS reach X at 5.6e-4, and the VSS rejection fell to 53 dB. The pair
  now has a well of its own on the tail.
- With SERVO low, the attenuator carried (VS - FOOT) / R, about 17 nA from the hold loop's offset, through the
  hold switch. The switch's gate is the SERVO inverter's output, so VDD modulated its 700 Ohm and put VDD on REFB:
  the AC-coupled VDD rejection at 50 Hz fell from 104 to 75.8 dB at ss_cold_lowbias. A switch now cuts the
  attenuator from REFB with SERVO low, and the AC-coupled rows are back at their earlier values.
- The buffer's Miller capacitor ties its gate node, which must follow VSS, to the quiet output, so VSS reached VS
  as j omega Cc / gm of the pair: 9.7e-4 at 1 kHz with 0.5 pF, and the VSS rejection at 1 kHz was 65 to 69 dB.
  A 10 pF filter inside the attenuator was tried first and did nothing, because its pole is near 120 kHz, not
  120 Hz. A 0.1 pF Cc brought the rejection to at least 75 dB, but left the buffer with a closed-loop peak of 4 at
  tt and 20 at ff_hot_highbias: a transient at a 20 ns step (`make servo-settle` with a finer step) showed it
  oscillating near 1.2 MHz at fs_hot and ff_hot_highbias, which `.op` and `.ac` cannot see. The pair now has
  cascodes whose gates follow its tail through a dense diode, and Cc (1.8 pF) returns to the source of the
  output-side cascode, which follows X. The gate node then sees no capacitor to the quiet output, the rejection at
  1 kHz is at least 76.1 dB with no DC difference, and the peak is at most 1.11 (row `servo_buffer_peaking`).
- A 1 um lvt drive device with DIBL gave the buffer's output stage a gain of about 4 at fs_hot while the first
  stage had no cascodes, so VS followed VSS at -24 dB. A 4 um drive fixed that, and once the first stage was
  cascoded the drive went back to a small device, whose gate capacitance sets the second pole. The first-stage
  mirror moved to low-threshold devices for headroom at fs_hot.
- The buffer's 16 um2 mirror devices set the servo noise at 4.4 uVrms. At 400 um2, with the pair at 640 um2, the
  noise is 3.0 to 3.1 uVrms.
- With a DC difference of 50 mV, the core itself rejects VDD only to 66.5 dB at sf_cold and vcm 0.75 V, even
  with the servo's own path quiet (REFB moves 4.5e-5 per volt while OUT moves 4.6e-3). Each pair runs off balance,
  and the tails at 1.62 V and -10 C no longer cancel each other's supply sensitivity. The pairs are not
  redesigned here, so the servo's rejection rows are held with no DC difference, and the figures at +-50 mV are
  recorded in `doc/results.md`.

## DC servo with 100 mV of electrode offset

The servo rows now run at -100, 0 and +100 mV of DC difference, and the servo bench also reads the CMRR at
50 Hz with SERVO high. With the design as it stands, pair A carries the difference through 20 kOhm of Rdeg on
2.5 uA tails, so at 100 mV its two devices run at 3.9 and 1.2 uA at tt and 3.0 and 0.76 uA at ss_cold_lowbias
(operating point of the servo bench, schematic cells), and its drains and tails turn the common mode into a
differential current. The extracted figures are in `doc/results.md`. The fixes below were tried on the
schematic cells with the `servo` bench at tt first and then at the five corners. None was kept, so the rows
that they aimed at are in `signoff/pending`.

- Correction current into Rdeg, first form. The integrator node X drove a pfet pair with 600 kOhm between its
  split tails (0.5 uA each), each device split in two so that two nfet nodes carry (I1 - I2) / 2 or nothing,
  and mirrors 20 times that size sourced the current into pair A's tail node on one side and sank it from the
  other end of Rdeg. At +-100 mV, tt: gain 9.52 to 9.57 V/V, VDD rejection 43.5 dB, CMRR 47.5 and 60.4 dB (vcm 0.30
  and 0.75 V). The source and the sink, one pfet and one nfet mirror, differed by 6 % (3.87 and 4.13 uA), so
  pair A lost 0.19 uA a device against pair B and its transconductance fell. The source into the tail node
  also left the tail within 23 mV of its Vdsat.
- Second form. Each source copied its own sink through a replica at a quarter of the size, both were
  cascoded and met the two ends of Rdeg, and pair A's drains had cascodes whose gates sat a diode stack below
  each device's own source. Gain 10.01 V/V and CMRR 76 dB at +-100 mV, tt. The VDD rejection was 55.6 dB
  until a series switch in the correction's tails was removed: its drop moved by 2.2 mV per volt of VDD and
  the tails' current with it. Then 72 to 74 dB.
- Third form. The correction pair got cascodes of its own, its mirror diodes became low-threshold devices, and
  the sinks' cascodes took a bias on VSS. At tt, +-100 mV: VSS rejection 76 to 80 dB, VDD 72 to 74 dB, CMRR 76 dB. Over
  the corners the rejection ran from 16 to 90 dB, and at -100 mV and vcm 0.30 V ngspice found no operating
  point at tt, fs_hot and ff_hot_highbias. The offset was within 5.7 mV and the gain 9.99 to 10.09 V/V
  wherever it converged, so the balanced pairs do take 100 mV at every corner.
- Cascodes gated from each device's own input. Pair A's cascodes take INP and INN, pair B's FB and FOOT, so
  every device keeps the difference of two |Vgs| (0.15 to 0.20 V at every corner) with no bias current. With
  the present servo, CMRR at +-100 mV and tt rose from 65.7 and 64.4 dB to 73.6 and 89.1 dB (vcm 0.30 and
  0.75 V). The worst of the 30-sample run with SERVO low fell from 106.3 to 85.0 dB (tt, vcm 0.30 V), below the
  specification's stretch of 90 dB, so it was not kept.
- Cascodes whose gates follow pair A's source common mode, with the present servo. Each pair's drains got
  low-threshold pfet cascodes with their wells on their own sources, and their gate came from a pfet diode off
  the pair's well (the middle of Rdeg) into a sink. Runs: `signoff sim signoff/ina.toml servo --corner tt
  --schematic --at diff=-0.1,0.1`, CMRR at 50 Hz at vcm 0.30 and 0.75 V against 65.7 and 64.4 dB before:
  - cascodes w = 100, l = 1, sink on VBN: 92.9 to 94.5 and 83.6 dB. At vcm 0.30 V the gate sits at 0.13 V
    and the sink, in strong inversion on VBN, leaves saturation, so the gate no longer follows the common
    mode there and the figure at vcm 0.30 V rests on two errors of opposite sign;
  - gates on INP and INN (pair B's on FB and REF), cascodes w = 800, l = 0.35, so that pair A keeps 0.31 to
    0.36 V: 87.5 and 76.7 dB. The short cascodes pass 4.7 to 14 % of the common mode on to the pair's Vsd;
  - the gate from a weak-inversion sink of its own (two l = 20 devices in series, 30 nA mirrored from VBP),
    a diode w = 2, l = 20, cascodes w = 1600, l = 4, and every tail cascode at w = 800, l = 2: 88.3 and
    84.3 dB at tt. At the other corners (the same command with every locked corner) it read 48.6 dB at
    fs_hot and 68.3 dB at ff_hot_highbias (vcm 0.30 V), and 52.6 dB at sf_cold and 68.1 dB at
    ss_cold_lowbias (vcm 0.75 V). The figure moved by up to 15 dB as the diode's width went from 1 to 4 um,
    because the pair's Vsd (0.10 to 0.24 V at vcm 0.30 V) sets how much of the remaining 1 to 3 % reaches
    its current, and the drains' and the tails' conversions have opposite signs.

  With the tails replaced by ideal sources of the same current, the last form read 83.4 and 100.5 dB, so the
  drains alone still convert at vcm 0.30 V: there is 0.50 V between pair A's source and the fold at tt, which
  must hold the pair's Vsd, the cascode's Vsd and, below the cascode's gate (0.13 to 0.19 V), a sink, and
  the sink's and the cascode's finite gains leave 2.5 to 4 % of the common mode on the pair's Vsd. Pair A's
  tail device sits at a Vsd of 0.13 V at tt, so the tails' output resistance is only about 160 MOhm with any
  of the cascodes tried, and the tail current that the common mode moves splits unequally between the
  unequal devices. At fs_hot and vcm 0.30 V, where the last form read 48.6 dB and the design without
  cascodes 49.3 dB, pair A runs at 5.5 and 2.1 uA, no further apart than at tt, but hot its devices' gain
  from Vsd is low: at 50 Hz and +100 mV (schematic cells of 94ba198, no cascodes) their |Vgs| move by 7.5 and
  6.5 mV per volt of common mode, against 2.7 and 2.8 mV at tt, and the difference, 0.94 mV per volt against
  0.12 mV at tt, lands across Rdeg. The cascodes' gate generator has no headroom there, so the last form did
  not change it. Each conversion
  has to stay below -96 dB for 90 dB. Not kept.

Two bench failures met on the way:
- The servo bench's `meas ... when` for the corner found no crossing where the servo had left its range, and
  signoff then voided every figure of the run, offset and gain included, so the rows at +-300 mV read nothing.
  The bench now interpolates the corner between the two sweep points around the -3 dB level, which reads the
  same as the `meas` to the printed digits, and prints 0 Hz where the response is above the level at 1 mHz.
- With that, the planted `servo_hold_stuck` fault read a corner of 0 Hz, which `servo_corner_tt` (at most
  0.5 Hz) passed. The row now also needs 0.05 Hz, the lower limit that `servo_corner` holds at every corner,
  and the fault fails it again (0 Hz at tt on the schematic cells).

What limits the correction current: it reaches the input through Rdeg, so 80 dB of rail rejection needs it
to move by less than 2.5 nA per volt of VDD, VSS or common mode while it carries 5 uA, 0.05 % per volt. A
stage of 0.5 uA behind mirrors of 20 multiplies every error of its branches by ten, and its inputs, X and
REF, move against the chip with both rails. A correction whose X and zero both sit on VSS, or a transconductor
closed around a resistor with no mirror gain after it, would remove that. Either also changes the budget for
X: with 0.55 V at the input per volt of X, as in these trials, 80 dB at 50 Hz needs at most 36 fF from X to a
rail against 200 pF, and the drawn servo has about 75 fF.

What limits every form at the 1.62 V corners: at vcm 0.75 V and +100 mV, INP sits at 0.80 V, and with pair
A's devices at equal current its source is 0.18 V below VDD at sf_cold and ss_cold_lowbias. The tail's cascode
and any source of correction current then leave saturation, and CMRR and rail rejection fall to 38 to 57 dB in
the third form. The present input stage cannot hold 90 dB there.

Where this leaves the fix: the trials with ideal elements give over 200 dB with pair A's drains held and its
tails ideal, and 114.7 dB with the offset current returned into Rdeg and the drains held, so either way needs
drain cascodes that pass less than about 0.3 % of the common mode on to the pair's Vsd. The five forms built
so far reached 73 to 95 dB at one common-mode end at tt and not at the other, and none has the headroom at the
1.62 V corners. No fix of the conversion is built yet, and the CMRR and rail rows stay in `signoff/pending`.

The range is mended on its own. The attenuator now divides VS by 3 instead of 4: the same twelve units, tapped
with eight above REFB and four below. A DC difference d then needs 3 d on X, 0.3 V at 100 mV. At a quarter,
-100 mV at ss_cold_lowbias needed VS at 1.1 V: X wound up to 1.60 V while VS stopped at 1.09 V, with the
buffer's tail left 11 mV (operating point of the servo bench, schematic cells of 6d25a27). At a third and
fs_hot, +100 mV puts X at 0.40 V: VS still follows it within 1 mV, but the buffer's input cascodes keep only
18 and 31 mV, below their saturation, and the VSS rejection there is the 46 dB that stays in
`signoff/pending`. On the schematic cells (`signoff sim signoff/ina.toml servo --schematic --at diff=-0.1,0.1`
at the five corners) the offset at ss_cold_lowbias and -100 mV went from -23.3 mV with no high-pass corner to
-3.7 mV with a corner of 0.19 Hz, and the worst VSS rejection at fs_hot and +100 mV from 19.0 to 46.6 dB. The
whole run of `signoff/ina.toml` in the clean-clone `.ci/run` at 94ba198, every block extracted, met
`servo_offset` (-5.24 to -0.69 mV), `servo_corner` (0.207 to 0.415 Hz, and 0.281 to 0.288 Hz at tt) and
`servo_noise` (3.27 to 3.74 uVrms), which leave `signoff/pending`, and `make servo-range` at 94ba198 found
+140 / -130 mV at the worst corners against +110 / -90 mV before. What it costs: every fF from X to a rail now
reaches REFB at Cp / 3 C, and the VSS rejection with no DC difference fell from 75.7 to 73.4 dB at 50 Hz and
from 69.0 to 67.3 dB at 1 kHz (fs_hot), against 2.5 dB expected. The loop's corner rises by 4 / 3 with the
same transconductor. Dividing by 3 also raised the worst rail figures at +-100 mV: VDD at 1 kHz from 41.7 to
52.4 dB and VSS from 18.8 to 46.0 dB at 50 Hz. A half would need only 2 d on X, but it doubles the coupling
from X and puts the tt corner at about 0.43 Hz against the row's 0.5 Hz, so it was not taken.

## Drawing every block

- The core, at 377,368 um2, took 78 um of its width for 39 metal3 spines at a 2 um pitch, each running the full
  height, and its bands spent more height on 1.6 um metal2 tracks and clearances than on the sink devices.
  Tracks at a 1 um pitch, spines at 1.2 um that share a slot where their nets never meet, closer tap strips,
  and sink rows of one stack level each (A and B, ABBA, mirrored below), which narrow the sink array to six
  slots, brought it to 253,673 um2 with substrate guard rings added around the n-well arrays. The two 5 pF
  cancel units are now stacked over the mirror's tracks.
- In the old core FB ran on the metal2 track next to INN across pair B and on the spine next to INN (30.8 fF
  against 0.25 fF to INP). The pair band now orders its tracks with FB and REF next to the units and the inputs
  furthest out, and VDD runs between the input spines and the FB and REF spines.
- The servo's attenuator tracks cross the spine channel leftward and the groups' tracks cross it rightward.
  Once the attenuator was aligned with the top of the capacitor array, two of them met at one height and LVS
  found FOOT shorted to the buffer's stage node. The script now lowers the attenuator until no two tracks
  share a height, and stops with an error if no height works.
- Short-channel switches (l 0.15 to 0.5 um) put the core's gate stubs 135 nm from the source and drain metal1,
  under the 140 nm rule, or inside the diffusion. The bias, output and servo scripts start each gate stub on
  the gate's metal1 pad and take the contact pitch as l + 290 nm. At l = 0.15 the generator contacts every
  other gate from below, so `xconnect_n` is drawn as single fingers.
- Single fingers of 64 to 480 um would leave diffusion more than 15 um from a tap. Those devices are now split
  into 16 to 60 um fingers in the schematics too, with their junction areas.
- A block configuration copied from the divider's carried the divider's LVS fault, which patches a layout
  that the other block never draws, so signoff's fault check failed on it. Each fault now stands only in the
  configuration of the block that it patches.
- The drawn servo buffer's input pair sits in its own n-well on buffer_tail, and the well's 1.6 pF to the
  substrate put a pole on the tail near the buffer's crossover. With the 1.8 pF Cc of the schematic design the
  closed-loop peak rose from 1.09 to 1.67 (row `servo_buffer_peaking`, at most 1.2). Cc is now 4 pF
  (45 x 45 um), and the extracted peak is at most 1.13.
- The servo bench read the servo's current from device names (`@m.xdut.xamp.xservo.xbias_p1...`) and the bias
  bench read `xcasc_right` the same way. An extracted netlist names its devices X0, X1 and so on, so both rows
  had no value. `ina_amp` now brings the servo's supply out as VSERVO, which `ina` ties to VDD and the servo
  bench feeds through a 0 V source, and the bias bench reads the cascode's drop from its two node voltages.
- With every block extracted, the servo's rejection of the chip's VSS fell from 87.9 / 76.1 dB (50 Hz / 1 kHz,
  core alone extracted) to 66 / 66 dB. X, the integrator node, is carried by a supply at Cp / C, and REFB then
  moves by a quarter of that. Three attempts are recorded, each on the fully extracted amplifier at fs_hot, the
  worst corner:
  1. An n-well on REF under the spine channel and the MIM array cut X's coupling to VSS from 102 to 42 fF,
     but the picoampere mirror nodes (FLIP, DRAIN_REF, DRAIN_SENSE), whose spines share the channel, then
     coupled to REF instead: 69.3 / 68.8 dB.
  2. X's spine first in the channel with REF beside it, FLIP between VSS and BIAS_N, the attenuator's nets
     beside REF and the supplies last, and the integrator as one plate, because Magic gives each MIM top plate
     about 2.2 fF to the substrate along its edge whatever lies below it: 72.3 / 68.0 dB.
  3. The integrator doubled to 200 pF, which halves every such ratio and lowers the servo corner to 0.16 to
     0.31 Hz: 77.0 / 69.2 dB with the wells of attempt 1 kept under the X spine and the MIM array, and
     75.7 / 69.0 dB without them. Those wells are floating or far from a tap, and Magic's nwell.4 check
     refuses them, so the drawn block has none.

  About 75 fF from X to VDD and VSS remains (63 fF of it to VSS, of which about 14 fF is the MIM plate's edge),
  and the 1 kHz figure is set by the buffer and the attenuator's nets at 112.5 kOhm, which Magic couples to the
  supplies through the groups. The two rows stay in `signoff/pending` with these figures.
- Four planted faults patched a block's schematic alone (`startup_leg_on`, `pullup_uncut`, `cc_half_on_gp`,
  `servo_hold_stuck`). Once every block was drawn, the faulted schematic no longer matched the layout, the
  extracted nets kept no schematic names, and each fault's row gave no value instead of failing. Each patch
  now changes the drawn block too and rebuilds the layout, so LVS matches and the row fails as it must. The
  output stage's script gives top plates on different nets bars of their own, so that the Miller fault can
  put one half on GP.

## CI time

A clean-clone `.ci/run` took 34 minutes. The runs of the whole amplifier with every block extracted were
read file by file (`build/signoff/ina/spec/*/*/run.sp` against `run.log`), and `signoff run
signoff/ina.toml` took 27.3 minutes on its own at commit 2806de7:

- signoff runs each planted fault in a copy of its own with one core, all faults at once, so the slowest
  fault sets the time. `servo_hold_stuck` reran `servo_offset`, 20 servo runs, and with the hold switch
  stuck the servo's operating point fails to converge and falls back to a transient one, 50 to 250 s each.
  The faults took 774 s. Each fault's build also drew every block, where it now draws only the block that
  its patch changes. signoff still extracts every drawn block again in each copy, about 35 s on one core.
- The THD bench stepped at 0.25 us over 30 ms, 547 s for one extracted run at tt. At period / 2000 (2.5 us)
  the THD of the schematic blocks moves by under 0.01 dB at every corner and the run takes a tenth as long.
- Every `ac` analysis in ngspice solves its own operating point, 2 to 4 s with the extracted blocks. The
  psrr bench ran nine analyses, the servo bench eight and the cmrr bench four. Each excitation now has one
  sweep: the psrr bench reads 50 Hz between two points of its curve sweep and 1 kHz on one, within
  0.001 dB of the single-frequency analyses, and the cmrr bench reads 50 Hz on its curves, which now run
  from 0.5 Hz to 500 kHz in whole decades because ngspice stretches a sweep's step to end on its stop
  frequency. `ac lin 2 50 1k` gives a single point in ngspice, so the servo's rail sweeps use three.
- A first cmrr bench named its `meas` like the figure that it then echoed. ngspice prints a `meas` result
  itself, so signoff read two values for every sample, and the spread of the 30 samples changed. The
  measure now has a name of its own, and so do the gain of the ac bench, the gain and corner of the servo
  bench and the servo buffer's peak, which were each read twice too.
- The step bench stepped at 20 ns over 0.3 ms. At 100 ns the overshoot reads the same within 2e-5 % at every
  corner, in a third of the time. The shutdown bench was tried at 10 and 20 us in place of 5 us: at 20 us the
  wake time read 1453 us at fs_hot, and at 10 us it moved by 20 us at ss_cold_lowbias, so it keeps 5 us.
- Every run also spends about 7 s loading the kit's models, which signoff supplies.
