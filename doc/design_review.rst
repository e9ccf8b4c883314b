Design review coverage
======================

The plan was reviewed before design work for ordinary operation, for limits, corners and transitions, and
for its budgets. Each finding is listed with the case that broke the plan, its severity, the fix now in the
design, and the bench, row or recorded run that covers it. The recorded runs are in ``doc/results.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS pairs give I(FOLDA) - I(FOLDB) = -Gm [(INP - INN) - (FB - REF)]; wired for the NMOS sign the loop
       latches, yet a balanced ``.ac`` still reads a gain magnitude of 10
     - serious
     - Mirror diode on FOLDB, class-AB branch on FOLDA; every gain is printed signed
     - Rows ``gain`` (real part at 100 Hz), ``function``, ``function_typical`` and ``startup`` (signed
       ratios), all five corners
   * - R2
     - ``ina_out`` had no bias input, so the translinear stacks carried no current
     - serious
     - ``ina_out`` takes VBP and VBN and makes VCP and VCN for ``ina_fc``
     - ``make op-table``: output quiescent current and stack margins at every corner
   * - R3
     - Fold sinks at 7 uA referred through Gm near 20 uS give about 9 uVrms
     - serious
     - Rdeg 2 x 10 kOhm (Gm near 31 uS); sinks are five-device stacks of 100/20 um, 10,000 um2 each
     - Row ``noise`` at every corner and both CM ends; per-device table in each noise log
   * - R4
     - A one-sided limit on a dB error passes a negative error of any size
     - minor
     - Row ``model_agreement`` is two-sided on a signed difference
     - ``tests/test_fit.py`` feeds a known +0.2 dB and -0.2 dB difference and reads each back with its sign;
       the planted fault ``tests/faults/fb_wire_load_unit.patch`` reads -25.6 dB at tt in a single
       ``signoff sim`` run; the whole run's fault check aims it at the shorter row ``gain``
   * - R5
     - At reltol 1e-3 the step error alone reads near -60 dB
     - minor
     - reltol 1e-5, maximum step period / 20,000, Fourier over four whole settled periods
     - ``tests/test_fourier.py`` (a pure sine reads below -100 dB, known harmonics read exactly); the deck
       run once by hand with a linear stand-in read -235 dB, and ``make model-thd`` reads the same floor with
       the model's nonlinear terms removed, at every level and corner
   * - R6
     - A probe inside the Miller loops measures the local loop
     - minor
     - Tian's probe at the top level between ``ina_out``'s OUT (DRIVE) and the divider and load node
     - Row ``phase_margin``; the loop bench also prints the crossover, compared with the ac bandwidth in
       ``doc/results.md``
   * - L1
     - pfet_01v8 needs about 1.1 V of \|Vgs\| at ss and -10 C, so the class-AB stacks do not fit at 1.62 V
     - serious
     - Every PMOS with its Vgs in a stack is pfet_01v8_lvt
     - ``make op-table`` at every corner
   * - L2
     - ss and ff move thresholds only, so the listed corners missed the bias-current extremes
     - serious
     - Corners ss_cold_lowbias and ff_hot_highbias
     - Every row runs at all five locked corners
   * - L3
     - Tail headroom at ss_cold with 0.7625 V on a gate
     - serious
     - Tails of W/L 40 (Vdsat near 0.1 V), small Rdeg, balanced inputs
     - ``make op-table`` at sf_cold (the locked corner with the largest |Vgs|) with vcm = 0.75 V, row ``thd`` at sf_cold, row ``offset``
   * - L4
     - A bias stuck at part current, or a leg left on, still gives a gain of 10
     - serious
     - Rows ``startup_bias`` and ``startup_leg`` at both ramps
     - Startup bench at every corner; the planted fault ``tests/faults/startup_leg_on.patch`` breaks
       ``startup_leg`` and is aimed at ``supply_current`` at tt, which it fails with about 0.5 mA
   * - B1
     - Tail noise was budgeted white only
     - serious
     - As L3, tails of 4,000 um2
     - Per-device table of the noise bench
   * - B2
     - Noise summed to 5.25 uVrms at ff_hot
     - serious
     - As R3
     - Row ``noise`` at every corner
   * - B3
     - Pair line twice the kit's figure
     - minor
     - Budget re-allocated
     - Per-device table of the noise bench
   * - B4
     - W/L 100 is moderate inversion, not weak
     - minor
     - Budgets use simulated gm
     - ``make op-table`` prints each pair device's current and gm
   * - B5
     - Cc on both GP and GN doubles the effective capacitance
     - minor
     - One total of 10 pF split in two 5 pF halves
     - Row ``phase_margin`` and the loop bench's crossover and loop gain at 200 Hz at every corner

Review of the first circuit
===========================

The first schematic was run at the crossings of the specification's ranges and with 30 mismatch samples at
the hot and cold corners. The skew corners sf and fs move the pfet_01v8_lvt threshold by 0.15 V, so the
locked corners had not reached the PMOS extremes. The findings and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At fs_hot with vcm 0.30 V pair A had 0.107 V across it, and the gain read 9.576, because V(FOLD)
       followed the overdrive of one VBNC diode
     - serious
     - VBNC comes from a dense diode on a replica of the sink stack run at 95 % of the sink density, so
       V(FOLD) sits a few Ut above the stack edge. The sinks are 200/20 um, which lowers the edge, and the
       pairs are 500/8 um, which raises pair A's source
     - Rows ``gain`` and ``function`` at fs_hot; ``make op-table`` prints the stack edge and
       ``fold_margin_mv`` from copies of the sink stack
   * - D2
     - The replica floating pair carried no NMOS current and its PMOS was in triode, so V(dn) sat 0.6 V above
       V(GN) and the fold converted common mode into a differential signal
     - serious
     - The top of the PMOS translinear stack is a half-width copy of the mirror device, so V(GP) equals the
       mirror diode voltage and the replica copies the class-AB pair's state
     - ``make op-table`` prints both replica currents, V(dp) - V(GP) and V(dn) - V(GN); ``make mismatch``
       records CMRR at fs_hot and ff_hot_highbias, both CM ends
   * - D3
     - At ss_cold with vcm 0.30 V the gain read +0.62 %, from the tail current following the input CM through
       1 um cascodes, and 30 samples spread to 10.105
     - serious
     - Tail cascodes 200/4 um, divider units 1.38/210 um (four times the area)
     - ``make mismatch``: 30 samples of the ac bench at the corner and CM end where the gain is worst
   * - D4
     - The cmrr bench divided the outputs without their input amplitudes and read 6.02 dB high
     - serious
     - Each output is divided by its own input amplitude
     - ``tests/test_cmrr_bench.py`` runs the bench text on a linear stand-in with two known common-mode
       leaks; the recorded figures are corrected
   * - D5
     - The VCP sink stack was in triode at sf_cold and the output quiescent current followed the supply
     - moderate
     - xfp, xp2 and the replica PMOS are 480/1 um
     - ``make op-table`` at sf_cold (``vcp_margin_mv``)
   * - D6
     - The locked corners missed the PMOS extremes
     - moderate
     - Locked corners tt, sf_cold, ss_cold_lowbias, fs_hot and ff_hot_highbias
     - Every row at the five corners; ``make crossings`` at the other ten
   * - D7
     - The start-up pull-ups (pfet_01v8 0.42/20 um) had a negative Pclm at ss, hidden by ``ng_nomodcheck``
     - minor
     - Pull-ups of 0.55/20 um
     - ``make modcheck`` at the five locked corners
   * - D8
     - The bandwidth is far above its limit, so signoff doubted its unit
     - minor
     - ``as_printed = ["bw_khz"]`` on the ac bench
     - Row ``bandwidth``
   * - D9
     - The core was not ready to draw: one finger per device and single-finger junction areas
     - minor
     - Every core device carries the finger count of the layout and the junction areas of two-finger units
     - LVS of ``signoff/ina_core.toml``; the planted fault ``tests/faults/pair_a_drain_on_folda.patch`` fails
       ``lvs``
   * - D10
     - The servo's transconductor mirrors (pfet_01v8, 1 um fingers at L = 10 um) had a negative Pclm at ss,
       hidden by ``ng_nomodcheck``; the last ``make modcheck`` record was older than the servo
     - minor
     - Fingers of 0.84 um with the mirror ratio of 16 kept; the block's area fell by 308 um2
     - ``make modcheck`` at the five locked corners, rerun with the cells of 94ba198

Model checks
============

The Verilog-A model is fitted at each corner from block runs, so its faults are those of the fit and of what
the blocks cannot show. Each one and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The fits build their circuits from the blocks, so a slip in the top level ``ina`` never reaches the
       model
     - serious
     - The model bench compares the model with the whole amplifier, built from ``cells/ina.spice``, at both
       CM ends of every corner
     - Row ``model_agreement``. The planted fault ``tests/faults/fb_wire_load_unit.patch`` (the FB wire load
       without its unit) breaks it in a ``signoff sim`` run, and the fault check aims it at the shorter row
       ``gain``
   * - M2
     - Each port driven alone carries the fold's even-order terms with opposite signs, so HD2 read 13 dB high
     - moderate
     - The quadratic term is the difference read with both ports driven together
     - ``make model-thd``: the model's THD at 50 mVpp beside the transistors' at every corner
   * - M3
     - A 1/f flicker term missed the noise density by up to 13 %
     - moderate
     - A fitted flicker exponent
     - The model bench prints the model's noise from 0.5 to 500 Hz beside the ``noise`` row
   * - M4
     - A pole fit that runs past the loop's unity gain follows the feedthrough above 300 kHz
     - minor
     - The fit ends where the loop gain first falls below 0.3
     - ``tests/test_fit.py`` (a known pole pair, a high-frequency rise left out, an inverted gain fails); the
       model bench prints the model's bandwidth beside the ``bandwidth`` row
   * - M5
     - A fit that reads a wrong sign or an unparsed line would still give numbers
     - serious
     - Every transconductance, pole and noise term must be positive, and every value the fit reads must parse
       to a finite number, or the bench exits with an error
     - ``tests/test_fit.py`` (a swapped sign, garbled and missing values and tables)

Review of the signed-off amplifier
==================================

The signed-off amplifier was read again with its core extracted, at the five locked corners. None of the
findings broke a locked row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The class-AB loop holds VDD - V(GP), so the 5 pF half of Cc on GP draws j omega Cc vdd from the first
       stage; input-referred PSRR at 1 kHz is 56.4 dB at ss_cold_lowbias
     - serious
     - Both halves of Cc on GN, which is referred to VSS; 83.0 dB at 1 kHz at the same corner
     - Rows ``psrr_50hz`` (at least 80 dB) and ``psrr_1khz`` (at least 70 dB) of our own at every corner and
       both CM ends; ``tests/test_psrr_bench.py``; the planted fault ``tests/faults/cc_half_on_gp.patch``
       (one half back on GP) reads 56.4 dB at 1 kHz and fails ``psrr_1khz``
   * - E2
     - The reference stack ``xstack_left1..5`` carries 98.1 to 98.4 % of its saturated current, and
       ``xcasc_right`` has 0.112 V across it at fs_hot against 4 Ut
     - moderate
     - The left cascode is six units wide, which lifts the reference stack 31 to 45 mV above its edge, and
       the diode-side cascode is half a unit, which keeps it 29 mV above 4 Ut at fs_hot
     - Rows ``ref_stack_margin`` and ``casc_right_margin`` of our own (bias bench) at every corner; the op
       bench prints every ``ina_bias`` device
   * - E3
     - Divider units 1.38 um wide, a width at which the kit does not draw res_high_po
     - minor
     - Units of 1.41 x 214.6 um, 49.70 kOhm at tt as before
     - LVS of the drawn divider in ``signoff/ina_div.toml``, and its planted fault
       ``tests/faults/div_tap_8_2.patch`` (FB tapped one unit up, 8:2), which fails ``lvs``
   * - E4
     - FB couples 30.8 fF to INN and 0.25 fF to INP, and REF 14.4 fF to INP and 1.7 fF to INN, in the drawn
       core
     - minor
     - The redrawn core puts FB and REF on the tracks next to pair B and the inputs furthest out, runs VDD
       between the input spines and the FB and REF spines, and wires FOLDA and FOLDB alike; FB now couples
       0.095 fF and REF 0.107 fF to each input (after H4)
     - The extracted coupling in ``doc/results.md``; DRC and LVS of ``signoff/ina_core.toml``
   * - E5
     - CMRR of 76.6 dB in the worst of 30 samples at fs_hot, vcm 0.30 V
     - recorded
     - None, the row is judged at tt
     - ``make mismatch``
   * - E6
     - A system Python marked externally managed refuses ``pip install``
     - moderate
     - The packages go into a virtual environment under ``build/venv``
     - ``.ci/run`` in a clean clone

Review of the supply-rejection repair
=====================================

The repair that moved both halves of Cc to GN was read again with the chip's ground moving against the
electrodes and REF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - xon holds GN a fixed Vgs above VSS, so Cc on GN draws j omega Cc v(VSS) from the fold; the rejection
       of VSS at 1 kHz is 50.8 dB at ss_cold_lowbias and 53.2 dB at tt, and the psrr bench tied VSS to node 0
     - serious
     - A 10 pF copy of Cc from FOLDB, in the diode branch, to REF; the mirror cancels the two currents
     - Rows ``psrr_vss_50hz`` (at least 80 dB) and ``psrr_vss_1khz`` (at least 70 dB) of our own at every
       corner and both CM ends, with the chip's VSS on its own source; row ``step_overshoot`` (at most 5 %);
       ``make ground-mismatch``; the planted fault ``tests/faults/cancel_cap_on_folda.patch`` (the copy on
       FOLDA, in the netlist and the drawn core) fails ``psrr_vss_1khz``
   * - G2
     - The PSRR curve divided every frequency by the gain at 100 Hz and read 54.7 dB at 100 kHz against a
       true 45.5 dB
     - minor
     - The bench divides each rail's response by the differential gain at the same frequency, from the same
       sweep
     - ``tests/test_psrr_bench.py`` (a differential gain with a pole at 1 kHz must be divided out at 1 kHz,
       and both curve columns must match their closed form)

Shutdown mode
=============

Faults met while the shutdown switches were added, each found by a run named in ``doc/notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 20 um divider switch at FB has about 650 Ohm at 1.62 V, and FB's swing moves it; THD -73.3 dB at
       ss_cold_lowbias against -82.6 dB without it
     - moderate
     - The switch sits at the divider's foot with REF on its drain, and pair B senses the foot, so the switch
       carries no signal swing on its source
     - Row ``thd`` at every corner (-82.6 dB worst)
   * - S2
     - A 200 um switch at FB couples VDD from its gate onto FB; PSRR at 1 kHz 74.9 dB at tt against 86.9 dB
     - moderate
     - As S1. The foot is held by the switch's own resistance, so the gate's coupling no longer reaches FB
     - Row ``psrr_1khz`` at every corner and both CM ends (83.1 dB worst)
   * - S3
     - Pin currents read 0.4 ms after SDN rises see the floating pairs settle through their gate capacitance,
       up to 39 nA at REF at fs_hot
     - minor
     - The pin currents come from the operating point with SDN high (``shutdown_op`` bench), and the
       ``shutdown`` bench keeps SDN high for 11.8 ms and reads the supply current over the last millisecond
     - Row ``shutdown_pin_current`` at every corner and both CM ends, with OUT held at 0.7 V
   * - S4
     - In shutdown the output stage's floating pfet (480/1 um, low threshold) leaks across the supply at 70 C:
       865 nA at fs_hot
     - moderate
     - Series cuts in the output stage (H3)
     - Rows ``shutdown_current`` at tt (at most 50 nA) and ``shutdown_current_corners`` at every corner (at
       most 100 nA); the planted faults ``tests/faults/pullup_uncut.patch`` and
       ``tests/faults/floating_cut_on.patch`` fail the second
   * - D1
     - The core's cancelling capacitors returned to pair B's reference gate; driven from the servo's
       attenuator they would put about 2.4 mV per volt of VSS at 1 kHz on that gate
     - serious
     - The core has a port of its own for them (REFC), tied to FOOT at the top level; the drawn core routes
       them to it, and LVS still matches
     - Rows ``servo_psrr_vss_1khz`` (75.4 dB worst) and ``psrr_vss_1khz``; LVS of ``signoff/ina_core.toml``;
       the planted fault ``tests/faults/cancel_cap_on_folda.patch`` now rebased on REFC
   * - D2
     - Picoampere mirrors on low-threshold pfets leak 56 pA/um at ff_hot_highbias; output offset -51 mV at
       -50 mV of DC difference
     - serious
     - Regular-threshold pfets in the servo's mirrors
     - Row ``servo_offset`` at every corner, both CM ends and both signs (-4.4 mV worst)
   * - D3
     - A source follower onto the attenuator shifts by 0.46 V at sf_cold and leaves the integrator no room
       below REF; output offset 35 mV at +50 mV
     - serious
     - Two-stage buffer with no level shift, attenuation 4:1 so the integrator node swings 4 d about REF
     - Row ``servo_offset``; ``make servo-range`` records where the range ends
   * - D4
     - With SERVO low, the hold loop's offset drives about 17 nA through the hold switch, whose gate follows
       VDD; AC-coupled VDD rejection at 50 Hz fell from 104 to 75.8 dB at ss_cold_lowbias
     - serious
     - A switch cuts the attenuator from REFB with SERVO low, so the hold switch carries no current
     - Rows ``psrr_50hz`` and ``psrr_vss_50hz`` at every corner (unchanged from before the servo)
   * - D5
     - The buffer's input pair couples X to VDD through its gate-to-well capacitance, and its Miller
       capacitor lets VSS reach VS as j omega Cc / gm; servo VSS rejection 53 dB, then 65 dB at 1 kHz
     - serious
     - The pair has a well of its own on the tail and cascodes whose gates follow the tail, and Cc returns to
       the output-side cascode's source
     - Rows ``servo_psrr_*`` with no DC difference at every corner
   * - D8
     - With Cc at 0.1 pF on the drive's gate the buffer peaked at 20 and oscillated near 1.2 MHz at
       ff_hot_highbias and fs_hot, in a transient only
     - serious
     - Indirect compensation, 1.8 pF into the cascode's source
     - Row ``servo_buffer_peaking`` (closed-loop peak at most 1.2) at every corner and three DC differences
   * - D6
     - With 50 mV of DC difference the pairs run off balance, and the core rejects VDD only to 66.5 dB at
       sf_cold, vcm 0.75 V, with the servo's own path quiet
     - recorded
     - None in this design; the pairs are kept. The rows hold with no DC difference
     - The ``servo`` bench prints the rejection at -50 and +50 mV at every corner; ``doc/results.md`` lists it
   * - D7
     - The buffer's 16 um2 first-stage mirror set the servo noise at 4.4 uVrms
     - moderate
     - 400 um2 mirror devices and a 640 um2 pair
     - Row ``servo_noise`` (3.12 uVrms worst, limit 5); stretch row at 3 uVrms printed

Faults met while drawing the blocks
===================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The core took 377,368 um2, 78 um of its width in full-height spines at a 2 um pitch and much of its
       height in 1.6 um tracks and clearances
     - moderate
     - Tracks at 1 um, shared spine slots at 1.2 um, closer tap strips, sink rows of one stack level each;
       253,673 um2 with guard rings
     - ``ina_core.area_um2`` of ``signoff run signoff/ina_core.toml``, recorded in ``doc/results.md``
   * - L2
     - The servo's attenuator tracks and the groups' tracks met at one height in the spine channel, shorting
       FOOT to the buffer's stage node
     - serious
     - The script lowers the attenuator until no two tracks share a height and stops otherwise
     - LVS of ``signoff/ina_servo.toml``
   * - L3
     - On short-channel switches the core's stub rule put gate stubs 135 nm from source and drain metal1
     - moderate
     - Gate stubs start on the gate's metal1 pad, with the contact pitch taken as l + 290 nm
     - DRC (KLayout deck and Magic's full rules) of the bias, output and servo configurations
   * - L4
     - Single fingers of 64 to 480 um leave diffusion more than 15 um from a tap (LU.2, LU.3)
     - moderate
     - The devices are split into fingers in the schematics too, with their junction areas
     - DRC and LVS of every block configuration
   * - L5
     - A block configuration copied from the divider's carried the divider's layout fault, which can never
       trip another block's LVS
     - minor
     - Each fault stands only in the configuration of the block that it patches
     - signoff's ``faults`` check
   * - L6
     - The servo buffer's own n-well adds 1.6 pF from the tail to the substrate, and the extracted buffer
       peaked at 1.67 with the 1.8 pF Cc
     - serious
     - Cc of 4 pF; the extracted peak is at most 1.13
     - Row ``servo_buffer_peaking`` with every block extracted
   * - L7
     - The servo and bias benches read device currents and voltages by device name, which an extracted netlist
       does not keep, so four rows had no value
     - moderate
     - ``ina_amp`` brings the servo's supply out as VSERVO for a 0 V source in the bench; the bias bench reads
       node voltages
     - The servo and bias rows with every block extracted; ``tests/test_servo_bench.py``
   * - L8
     - With the servo drawn, about 75 fF from X to the supplies carries the chip's VSS onto REFB: 66 dB at
       50 Hz and 1 kHz against 80 and 70 dB
     - serious
     - Integrator of 200 pF in one plate, X and the attenuator's nets kept beside REF in the channel and FLIP
       between VSS-referred nets; 75.7 dB at 50 Hz and 69.0 dB at 1 kHz, still short
     - Rows ``servo_psrr_vss_50hz`` and ``servo_psrr_vss_1khz``, open in ``signoff/pending`` with three
       recorded attempts in ``doc/notes.md``
   * - L9
     - Planted faults that patched only a block's schematic stopped being caught once the block was drawn,
       because LVS then failed and the row had no value
     - moderate
     - Each such patch changes the block's layout script too, and its fault rebuilds the layout
     - signoff's ``faults`` check of ``signoff/ina.toml``

Review of the drawn amplifier and its modes
===========================================

The drawn amplifier and its shutdown and servo modes were read again on the schematic cells and on the
extracted blocks, one corner at a time. H1, H2 and H6 concern the DC-coupled mode: H1 and H6 are open, and H2
is fixed for +-100 mV but not for the +-300 mV that electrodes can bring.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - tt, vcm 0.75 V, SERVO high, +-300 mV of DC difference held for 20 s and then removed: OUT stays on a
       rail for 10 to 15 s and is within 10 mV of REF only after 17.3 to 19.4 s. After a 1 ms supply ramp
       with SERVO high, OUT sits at ground for about 14 s. A 50 mV step settles in 5.86 s at tt. The
       transconductor delivers at most about 7.5 pA into 200 pF, and nothing holds X within the buffer's
       range
     - serious
     - Open. A fast restore that raises the integrator current about a hundredfold while OUT is far from
       REF, and a clamp that keeps X within the buffer's swing
     - Row ``servo_powerup_time`` (``servo_powerup`` bench: a 1 ms VDD ramp with SERVO high, REF present and
       100 mV of DC difference, OUT within 10 mV of REF within 1 s at every corner), in ``signoff/pending``:
       OUT is still 470 to 696 mV from REF at the end of the 1.5 s run. Still to come: a row that the restore
       stays idle under 50 mVpp at 10 Hz, and ``make servo-settle`` records of a release from +-300 mV.
       ``make servo-settle`` in ``doc/results.md`` is from the earlier 100 pF integrator
   * - H2
     - The servo covers about -156 to +119 mV at tt; ECG electrodes can bring +-300 mV. The correction is
       (VS - FOOT) / 4, and pair A carries the whole difference on 2.5 uA tails through 20 kOhm of Rdeg
     - serious
     - Partly fixed. The attenuator divides by 3 instead of 4, so VS moves 3 d and no longer leaves the
       buffer's swing at -100 mV at the 1.62 V corners. The pairs still carry the difference unbalanced (H6), and +-300 mV
       is reached at no corner. Five attempts at balanced pairs are recorded in ``doc/notes.md``, and none is
       kept
     - Rows ``servo_offset``, ``servo_gain``, ``servo_corner`` and ``servo_noise`` at -100 and +100 mV at every
       corner and both CM ends, all met with every block extracted; the printed rows ``servo_offset_wide``
       and ``servo_gain_wide`` at +-300 mV; ``make servo-range``; the planted fault
       ``tests/faults/servo_tap_9_3.patch`` (the drawn tap back at a quarter) fails LVS of
       ``signoff/ina_servo.toml``
   * - H3
     - With SDN high the floating pfet (480/1 um, low threshold, Vgs = 0) holds the whole supply between GP
       and GN at 70 C: 877 nA at fs_hot and 299 nA at ff_hot_highbias; ``xop`` puts 64.5 nA into the load,
       so OUT sits at 64 mV
     - moderate
     - Regular-threshold cuts in series: 200/0.5 um at the source of ``xop``, 40/0.5 um at the source of
       ``xns``, and an nfet of 20/0.5 um gated by SDNB at the drain of ``xfp``, whose source at GP is too
       close to VSS at sf_cold for a pfet gated from VSS. Output quiescent current within 1.1 % of before
     - Row ``shutdown_current_corners`` (at most 100 nA at every corner, ``shutdown_op`` bench), row
       ``shutdown_pin_current`` with OUT held at 0.7 V; the planted faults
       ``tests/faults/floating_cut_on.patch`` and ``tests/faults/pullup_uncut.patch`` fail
       ``shutdown_current_corners``; DRC and LVS of ``signoff/ina_out.toml``
   * - H4
     - In the drawn core INN couples 21.1 fF to VDD against 0.59 fF for INP, INP 28.5 fF to VSS against
       11.7 fF, and INN 12.4 fF to pair B's well against 5.1 fF. With 1 MOhm sources the VSS rejection at
       1 kHz is 86.7 dB at ss_cold_lowbias
     - minor
     - Both input spines run between VSS shield spines, a second track of pair A's well runs outside the
       inputs in every band, and the inputs trade places in every second band. Every capacitance of INP
       and INN to VDD, VSS and each well now agrees within 0.06 fF
     - The ``psrr`` bench feeds each input through 1 MOhm, rows ``psrr_*`` at every corner; the extracted
       table in ``doc/results.md``; DRC and LVS of ``signoff/ina_core.toml``
   * - H5
     - The README gave the wrong reason for the extracted VSS rejection at 1 kHz. Removing the output
       stage's extracted 455 fF between GN and OUT gives 76.9 dB at ss_cold_lowbias, the state with the core
       alone extracted, and removing the copy's 437 fF as well gives 90.75 dB
     - minor
     - The README and ``doc/results.md`` now say that Cc and its copy carry the same excess of Magic's MIM
       extraction, so they still cancel; ``make ground-mismatch`` rerun on the drawn blocks
     - ``doc/results.md``, section Rail rejection
   * - H6
     - SERVO high, common mode through equal 1 kOhm: CMRR at 50 Hz falls from 137.9 dB with no DC difference
       to 71.1 dB at +-50 mV and 64.7 dB at +100 mV at tt. Pair A's drains and tails convert the common mode
       once its two devices carry unequal currents
     - serious
     - Open. Return the offset current into the ends of pair A's Rdeg and cascode its drains to its source
       common mode, or hold both its drains and its tails to that common mode. Five attempts are recorded in
       ``doc/notes.md``, and none is kept. At sf_cold and ss_cold_lowbias with vcm 0.75 V and +100 mV the
       present input stage has no headroom for either
     - Rows ``servo_cmrr_50hz`` and ``servo_psrr_*`` with SERVO high at -100, 0 and +100 mV at every corner and
       both CM ends, all in ``signoff/pending``, and ``make servo-cmrr`` (30 samples at tt and +-100 mV)
   * - H7
     - A clean-clone ``.ci/run`` took 34 minutes, 836 s of it in the planted faults, each of which rebuilt
       every block
     - moderate
     - Each fault rebuilds only the block it patches and aims at a short row; the THD bench steps at period
       / 2000; the rail and CMRR benches solve one operating point per excitation instead of one per
       frequency
     - The time of a clean-clone ``.ci/run`` in the README's Running section
   * - H8
     - Raising SERVO from hold steps OUT by ten thirds of the transconductor's offset; raising it within
       seconds of a power-up with REF present drives OUT to a rail
     - moderate
     - Open; documented
     - No row; locked rows run with SERVO low
