Design notes
============

Failures met while designing, each with its cause and its fix. Figures name the bench and corner that gave them.
Block benches marked "scratch" were run while designing and are not part of the project.
Planted offsets and calibration residuals are in units of 0.25 mV at the amplifier's input, which the older notes
below call an LSB. The trim step itself is 0.28 to 0.30 mV, so a residual of 1 unit is a little under one step.

Core
----

Line regulation at 125 C
   With the first mirror, VREF moved 2.45 mV from 1.62 to 1.98 V at 125 C, tt (scratch core bench with a stand-in
   amplifier). P3 had 0.39 V of VDS at 1.62 V while P1 and P2 had about 1.09 V, so the three saw different
   channel-length modulation. A res_high_po of about 176 kOhm (one R2's worth) now sits between P1 and node a and
   between P2 and node b, so all three drains sit near VREF. The same bench then gave 0.09 mV.

Resistor ratio and the curvature peak
   The calculator gives A = 20.3 from the pnp run at 42.5 C (``make ratio``), so R2/R1 = 9.77, built as 39 units
   over 4 (9.75). The peak of VREF(T) lands near 58 C, not at 42.5 C, because the R1 current is VT·ln 8 / R1(T) and
   res_high_po's own temperature coefficient makes it less than PTAT. A trial of 77 over 8 (9.625) centred the peak
   and gave 21.7 ppm/C against 31 ppm/C (scratch, tt). The calculator's ratio is kept; re-centring is for the
   curvature work.

Temperature in a current source
   ngspice refused ``temper`` in a current source's value in the pnp characterisation bench, so the PTAT branch
   current there is a B-source.

PMOS at W 0.42 um
   The ss model of pfet_01v8 at W 0.42 / L 20 failed its parameter check (negative Pclm). The start-up reference
   uses W 0.55.

Loop
----

Amplifier bias fed back through VG
   The first whole-circuit loop run gave 23 degrees of phase margin at tt and 16 at ff_hot (loop bench), against
   74 degrees for the amplifier alone with a stand-in core. Pamp, which sourced the amplifier's bias, had its gate
   on VG, so VG also moved the second stage's sink current. That is a positive local loop of about 0.85 near the
   0.2 MHz crossover. The first cut low-passed Pamp's gate (1 MOhm, 7 pF). That filter later set a 9 us tail at
   VALID (see "Bias that does not come from VG" below), and the amplifier's bias now comes from ``bg_bias``.

VG sits far lower than planned
   The plan put VG near VDD - 0.7 V. The long PMOS of ``bg_mirror`` need 1.1 to 1.3 V of VSG, so VG is 0.30 V at
   ss_cold, 0.53 V at tt and 0.81 V at ff_hot. A PMOS SW_HOLD with its gate at 0 V cannot pass that, so SW_HOLD is a
   pair of series NMOS with a pull-up on the middle node when off. Its R_on is 0.7 to 2.6 kOhm at the VG of each
   corner (scratch switch bench).

Calibration
-----------

Bridge thresholds
   With ``in_low`` and ``in_high`` of the adc_bridge at 0.4 and 0.6 VDD, the SAR took extra clock edges whenever the
   comparator output changed while the clock was high, and a bit took three cycles instead of four. Both thresholds
   are now VDD/2 (scratch SAR bench).

Comparator kickback
   A bare StrongARM on the high-impedance preamplifier output gave code 23 instead of 16, about 90 mV of false
   offset (scratch SAR bench with a stand-in amplifier). A resistively loaded preamplifier and MOS capacitors on mid
   and on the preamplifier outputs now sit in front of the latch. The comparator's own offset sigma is 4.2 mV
   (16 mismatch samples, tt), which the amplifier's open-loop gain of about 500 in calibration makes 0.03 LSB.

Truncating search
   The first whole-circuit runs with a planted offset left 1.0 to 1.3 LSB of residual at B - A for offsets of ±0.5
   and +15.5 LSB (caloffset bench, tt). The SAR truncates, and the search trips about 0.4 LSB below the code that
   nulls the closed loop, because in calibration the output sits at VDD/2 and in closed loop at VG. ``cal_dac`` now
   adds one unit to dacp during the search only (its ``cal`` input, driven by ccoff), which centres the residual.
   The same bench then gave 0.08 to 0.28 LSB.

Preamplifier recovery
   In calibration the second stage alone drove the output, and recovery after a full-scale decision took 2.1 to
   2.5 us. A switched 2 x 400 kOhm divider on the output during calibration, a smaller second-stage PMOS and nf = 2
   on the pair bring it to 1.1 to 2.0 us at every corner (scratch preamplifier bench), inside the two settling
   cycles of each bit.

Mismatch-free run in the mc bench
   After ``reset`` in the same ngspice process, d_cosim's Icarus instance does not start again (it reports 0 ports),
   so the mismatch-free run had no logic. The mc bench is therefore a command bench, ``benches/mc_pair.py``, which runs
   the same deck twice from the sample's header, the second time with MC_MM_SWITCH set to 0.

Blocks
------

Kit limits met on the way
   nfet_01v8 at W 0.42 / L 20 fails the ss model's parameter check (negative Pclm), so the DAC units are W 0.5 / L 20.
   L is limited to 20 um and pfet_01v8_lvt needs L of at least 0.35 um.

Comparator off current
   With standard-threshold PMOS in its logic, the comparator drew 409 nA with en low at ff_hot. High-threshold PMOS
   bring it to 2.2 nA.

Tail headroom at ss_hot
   The first pair left the tail 33 mV short of saturation at ss_hot with the inputs at 0.40 V. The pair is now W/L 80
   a side (80 um²) with wider bias and tail units, and the tail has 56 mV of margin there. The pair is now L 2,
   W/L 40 a side. Every row holds at ss_hot and at the hot skews in the sign-off run and ``make crossings``, but the
   tail's margin was not measured again.

A park that floats the output
   A park that cut both the pull-up and the sink, so that the output would float and take VG's level when SW_HOLD
   closes, was tried to avoid the VREF excursion at close (1.79 V, then a dip to 1.03 V, recovered by 60 us at tt).
   After reset VG then sat at the start-up threshold, the amplifier's VG-derived bias starved, and VREF was still at
   0.8 V when the search began (scratch power-up bench, tt). Park holds the output low again, as in the plan; the
   excursion at close is within the settling row (67 us at every corner, startup bench).

Planted offsets beyond the DAC range
   With the PTAT LSB, the DAC covers ±3.1 mV at ss_cold and about ±4 mV at tt. A planted ±15.5 LSB (±3.9 mV) is
   therefore out of range at ss_cold and at the edge at ss_hot: the residual there was 4.4 and 1.3 LSB (caloffset
   bench with the rows run at every corner, not gating). The rows at ±15.5 LSB hold tt only; ±12 LSB (3 mV) is held
   at every corner, with a worst residual of 0.89 LSB at ss_cold.

d_cosim in a folder with capitals
   The first CI run on a clean clone hung in one mc sample. ngspice lowercases the string in d_cosim's
   ``sim_args``, so in a folder whose name has capitals the compiled SAR was not found, Icarus ended at once, and
   the co-simulation thread and ngspice each waited for the other. Other samples went on with no logic and
   reported zero ports. ``mc_pair.py`` now reaches the compiled SAR through a link in the run folder (as the
   sign-off command does for plain decks), refuses a log that says the file could not be opened, and stops a run
   after 15 minutes.

Corners and crossings
---------------------

Failures met while closing the five corners, in the order they were found. Figures come from scratch copies of
the benches with the circuit of the time, unless a bench of ``signoff/bandgap.toml`` is named.

Start-up oscillation at ff_cold
   At ff, slow passives, -40 C and 1.98 V the power-up never settled (startup bench: VREF 1.058 V, settle 180 us).
   In the waveforms the loop raised VG to 1.1 V, the core current fell, the start-up's kick node went to 1.7 V and
   pulled VG to 0.6 V, and the amplifier pushed back: a relaxation oscillation at about 2.2 MHz. The DC operating
   point was still stable, but the sense mirror's capacity (1.5 times an eighth of a branch, 0.46 uA) was only 1.6
   times the trip reference (0.28 uA at that corner, a strong-inversion PMOS that grows at cold and high supply).
   The sense mirror now has a gain of 6 and doubles once the core runs (hysteresis through ``run``), and the kick
   is a W 1 L 20 device of about 10 uA, so it no longer overshoots VG. The power-up then settles at every corner.

Bias that does not come from VG
   The park replica, the trip of RV-3 and the amplifier's bias all need a current that does not come from VG.
   ``bg_bias`` is a weak-inversion delta-VGS cell (n VT ln 8 across Rp, the same resistor type as R1). Its current
   stays at 0.89 to 0.96 of a core branch unit over the corners, so ``vpark`` sits 2 to 15 mV from VG (op bench,
   five corners). The amplifier now takes its whole bias from this cell, which removed the VG-to-bias loop and the
   20 kHz filter that the first cut needed for it.

DAC units that never woke up
   With units of W 2 L 20 at 2.5 nA and a 14-unit diode, the shared gate node carried about 17 pF and was charged
   by 33 nA. It reached 0.4 V only after some 200 us, so the first searches ran with no DAC current and returned
   code 31 or 0. The units are now W 1 L 4 (same 2.5 nA, a quarter of the capacitance) with a 64-unit diode of the
   same geometry, so the ratio still holds over temperature and the node settles within the wait phase.

V-to-I converter at ss_cold
   The OTA that forces the flat voltage across RX needed 1.81 V (an input VGS of 0.72 V plus a 1.09 V PMOS load) at
   ss, -40 C, and had 1.62 V, so its input devices sat in triode and RX carried 21 mV too little. Its load and the
   forcing PMOS are now pfet_01v8_lvt.

Cascode rail of the DAC switches
   A rail of two stacked diodes (1.2 to 1.45 V) left the bit nodes above d1 at ss_cold, so the switches ran in
   triode. One diode and lvt switches put the bit nodes at 0.15 to 0.36 V.

A replica too weak to pull VG down
   During the supply ramp the start-up kick pulled VG and the replica to 0.22 V, and a single replica unit (0.5 uA
   of pull-down) took about 5 us to bring them back, so VREF reached 1.8 V while rst_n was low (ff_cold). Four
   replica units and the weaker kick bring the highest VREF after the ramp to 1.25 V.

Bump at the release of park
   With the output parked, the first stage ran open loop and d1 went to a rail. At release the second stage then
   drove VG to 1.16 V, the core current collapsed and the start-up kicked again (ff_cold). d1 is now tied to d2
   while parked, and the release is bumpless (VG moves by about 20 mV).

Slow VREF with the filter capacitor
   30 pF on VREF is charged by P3 alone, about 2 uA at cold, so VREF takes 15 to 20 us to come up and the search
   started with VREF 4 % low. For a while the wait and run phases were 24 cycles each. Once the DAC took its
   reference from ``vflat`` (below) and the search grew to 40 cycles, 16 cycles each were enough again for a
   part without offset: VALID rose at 87 us with VREF within 0.31 mV of final (row ``valid_error``). A full-scale
   correction needs a longer run, and the phases became 6 and 36 cycles (section "Settling at VALID"). The run
   is 38 cycles today (section "A shorter sequence for a clock 10 % off").

Systematic offset eating the trim range
   With MP2 at W 6 the amplifier's own offset was -0.4 to -0.9 mV (d1 sat below d2), so a planted +15.5 LSB ran
   past code 31 at four corners. MP2 at W 4.5 centres it within ±0.3 mV over temperature and corners (trimstep
   bench), and the step was raised to about 0.29 mV (RX 6 x 460 um).

The calibration shift
   The search decides where the output crosses VDD/2, while the closed loop holds it at VG. With a second-stage
   gain of about 50 the two points differed by 90 to 130 uV at the input (0.35 to 0.5 LSB, measured in DC by
   sweeping a planted offset in both configurations). A PMOS cascode alone left 58 uV, because the sink's output
   resistance then dominated. With both cascodes the shift is 14 to 34 uV (at most 0.14 LSB).

DAC reference that carried the offset
   The V-to-I first forced VREF across RX. During the search VG is held at the uncalibrated point, so VREF was
   10.4 times the offset away from its final value (3 % for 15.5 LSB). The step was then 3 % larger in the search
   than in the closed loop, and -15.5 LSB left 1.09 LSB at tt. The reference is now ``vflat``, a pnp VBE plus the
   bias cell's PTAT current across a resistor, which neither VG nor the offset moves. Rfl was set for the least
   box TC of vflat (820 um: 25 to 65 ppm/C).

Bias cell following the supply
   Line at code 31 was 2.2 mV. The bias cell's current rose 3.7 % from 1.62 to 1.98 V, because N2's drain sits at
   VDD minus a VSG and N2's DIBL raised its current. Longer N1 and N2 (L 4) left 3.5 %. The cell is now cascoded
   (N1c, N2c), which needs lvt PMOS in the cell for headroom at ss_cold. Its current then moves about 1 %, Pfl at
   W 6 L 16 moves vflat by 0.6 %, and line at the trim ends is 1.2 to 1.6 mV (row ``line_codes``).

Parameters in the command benches' decks
   ngspice keeps the last value of a ``.param``, so a default in an included file overrode the value that a bench
   set before the include (the held-reset bench ran with a 1 us reset at first). Benches set their values after
   the includes, and ``benches/spicerun.py`` appends its values at the end of each deck, as signoff does.

Process skews and the supply
----------------------------

The process skews sf and fs at the ends of the ranges were first run outside CI after the five corners had closed.
At fs with slow passives, 125 C and 1.62 V the line row read 8.64 mV at trim 16 and 21.7 mV at code 0, the trim
step was flat only within 11.5 % with 3.32 mV of span, and calibration left up to 4.96 units of residual. The
failures below are in the order they were met (``signoff sim crossings/crossings.toml`` at that crossing, unless
another bench is named).

DAC switches that leaked at 125 C
   We first took this for the pair's output conductance, since b - a moved from +0.69 mV at 1.62 V to -0.14 mV at
   1.98 V. Printing every node and device current at the two supplies showed the DAC instead. At 1.62 V dacp
   carried 30.6 nA and dacn 43.2 nA at code 16, at 1.98 V 37.4 and 36.9 nA. Each bit's off switch carried about a
   fifth of its unit current, because its gate sat at 0.47 V instead of 0 V. The second inverter of each bit runs
   on the icas rail, and its lvt PMOS (W 0.84 L 0.35) leaked 16 to 22 nA at 125 C with its gate on its source,
   against a minimum nfet_01v8 whose gate (icas) was only 0.54 V. The six leaking drivers also pulled icas down
   from 0.61 to 0.54 V. The body of that PMOS is VDD, so the leak, the off switch's gate and the split of the code
   all followed the supply. MJN is now an lvt NMOS, so the off gate sits within millivolts of vss, and the
   pull-ups are the repair below.

Pull-ups that leak little at 125 C and still reach icas at -40 C
   Regular pfet_01v8 pull-ups cured the leak, but with the body at VDD their threshold rose above icas and the
   power-up at tt returned code 0 (VREF 1.194 V, 90 mV of ``valid_error``). With the body tied to icas, tt was
   right but ss_cold returned code 3 and ff_cold code 7. lvt at W 0.42 L 1 passed the five corners, and the first
   run of the process skews then showed sf, -40 C, 1.62 V returning code 24 with slow passives and settling in 136
   us with fast ones. lvt at W 0.42 L 0.5 missed there too, W 0.42 L 0.35 passed but left 1.87 mV of line at fs,
   125 C, and a wider MJN made it worse (4.3 mV), because the leak then loads icas harder. Tying the body to icas
   stopped the supply dependence but loaded icas so much that code 16 sat 1.7 mV off balance at 125 C. Each
   pull-up is now two lvt W 0.84 L 0.35 devices in series. The stack leaks about a tenth of one device, since the
   upper one sees a negative VGS and the lower one little VDS, and it still drives like a W 0.84 L 0.7 device. At
   fs with slow passives, 125 C, 1.62 V line is now 0.06 mV at trim 16 and 0.59 mV at code 0, the step is flat
   within 1.26 % with 4.35 mV of span, and sf at -40 C returns code 15 with either passives (startup, line and
   trimstep benches at the five corners and four skew crossings).

Where the offset of the amplifier itself goes
   With the DAC mended and the pair at L 2, the line bench's ``vos_uv`` (b - a in closed loop at trim 16,
   mismatch-free) is 243 uV at tt and -40 C and -109 uV at tt and 125 C. Over the five corners and the twelve skew
   crossings it stays within 126 uV of tt's figure at the same temperature, and it moves by at most 56 uV over the
   supply range (``vos_shift_uv``, sf with fast passives at -40 C). Both are within half a step, so the trim range
   stays centred (sign-off run and ``make crossings`` of this tree).

A longer pair and the trim step
   The pair is now L 2 (W 40, two halves a side, 160 um² a side), which halves gds and with it the offset that a
   difference between the drains makes. L 3 and L 4 cut gds further but move the pair towards moderate inversion.
   Its gm then no longer follows the PTAT tail, and the step lost its flatness: 2.4 to 3.1 % at L 3 and 4.0 % at tt
   and 4.5 % at ss_hot at L 4, against 4 % (trimstep, schematic). At L 2 the step is flat within 0.65 to 1.49 %.
   The redrawn pair (``layout/core.tcl``) gives ``pair_offset`` 0.08 to 1.38 mV over 20 samples.

Supply rejection
----------------

The stretch row ``psrr`` asks for 55 dB at 10 kHz. Before the work on the process skews the sign-off run gave 49.8
dB at ss_cold and 54.9 dB at ff_cold. The analysis of that circuit and the three repairs then tried come first,
then the state after the DAC's drivers and the pair changed, with three more repairs.
Figures come from ``signoff sim signoff/bandgap.toml psrr`` and ``loop`` on this tree, and from scratch copies of
those decks (the run folder's deck with the cell netlist edited) where a change was tried before it went into a
schematic.

Where the supply reaches VREF
   In scratch copies of the psrr deck at ss_cold, each block's supply went through its own source and one block was
   moved at a time. Core and amplifier each give about -15.6 dB at 10 kHz and cancel to -48 dB. The bias cell gives
   -59 dB, the DAC -70 dB, the switches -76 dB, and the start-up, divider and comparator less than -120 dB. The
   core-amplifier residue is already -51.2 dB at 10 Hz, flat to 4 kHz, and -49.8 dB at 10 kHz. The loop gain is
   84.6 dB at DC with its crossover at 309 kHz (loop bench), so the loop is not what limits ss_cold. Node a moves
   only -77 dB, while b - a moves -71 dB (280 uV/V). The amplifier has an input offset that follows VDD, and the
   core multiplies it by about 10 at VREF.

The pair's drains at different voltages
   The first-stage load is PMOS, so d1 and d2 follow VDD. d1 sits 27 mV below d2 at ss_cold (13 mV at tt, 20 mV at
   ff_cold, +2 and +16 mV at the hot corners). MP2 (L 2) and ML (L 10) are different devices, and their current
   ratio comes from MN (L 6) on MB (L 2). The pair devices (lvt, L 1) have 55 nS of gds a finger at 0.38 V of VDS
   (gm/gds of 76), and the side at the lower drain has 0.9 nS a finger more at ss_cold. i1 - i2 therefore changes by
   about 3.7 nA per volt of supply, which is 220 of the 280 uV/V at the input. Sweeping MP2's width confirms it.
   At W 6.5 d1 sits on d2 at ss_cold and the 10 Hz figure falls from -51.2 to -65.2 dB. At tt and ff_cold this
   term is about -61 dB.

The loop's share at 10 kHz
   With the inputs held by 1 F in a scratch deck, the amplifier output moves 0.8 % (MP2 at W 6.5) to 1.8 % (W 4.5)
   more than VDD at 10 kHz, where the mirror asks for 0.4 % (its gds/gm). The loop gain of about 30 at 10 kHz
   divides that error. At tt and ff_cold it gives about -59 dB, the drain term about -61 dB, and the two add up to
   the 55 dB of those corners. It depends on the Miller network. Halving RZ gained 1 to 4 dB, while a smaller CC
   lost 1 dB at ss_cold.

Attempt 1, MP2 at W 6 (scratch psrr deck)
   MP2 at W 6 puts d1 within 5 mV of d2 at ss_cold and 7 mV at ff_cold, but 24 mV above it at tt, 48 mV at ss_hot
   and 75 mV at ff_hot. At 10 kHz this gave 53.5 dB at ss_cold, 55.9 dB at tt and ff_cold, 53.5 dB at ss_hot and
   54.0 dB at ff_hot. Phase margin was 69.0 degrees at ff_hot. It failed because one width can't centre d1 on d2
   over temperature. The cold corners gain and the hot ones lose what they had.

Attempt 2, MP2 at W 6 and RZ at L 150 (scratch psrr and loop decks)
   The smaller zero resistor makes the output follow VDD more closely at 10 kHz. This gave 56.2 dB at ss_cold,
   58.9 dB at tt, 60.3 dB at ff_cold, 55.0 dB at ss_hot (54.96) and 54.9 dB at ff_hot. Phase margin fell from 64.5
   to 54.2 degrees at ff_hot. It failed at both hot corners, where the drain mismatch of attempt 1 remains, and it
   spends ten degrees of margin.

Attempt 3, MP2 as eight ML units over eight MB units of sink (schematic, signoff sim at five corners)
   MP2 became eight W 4 L 10 units and MN eight W 8 L 2 units, so each MP2 unit carries an ML current at ML's
   geometry. d1 then sits within 6.5 mV of d2 at every corner, and the systematic offset within 0.06 mV. The psrr
   bench gave 57.7 dB at ss_cold, 58.3 dB at tt, 57.7 dB at ff_cold, 61.5 dB at ss_hot and 61.5 dB at ff_hot. The
   320 um² of gate on d1 (about 2.7 pF) loads the Miller node, though. Phase margin fell to 51.5 degrees at
   ss_cold and 55.3 degrees at ff_hot. The close was slower too. At ss_hot VREF rose to 1.274 V at the close and
   came down with a 7 us time constant, so ``valid_error`` read 1.0 to 5.4 mV at the five corners against 1 mV
   (startup bench). Four units over four cells halve the load but also gm2. That gave 59.1 to 69.5 dB at ss_cold,
   ss_hot and ff_hot, but 42.6 degrees at ff_hot and 2.0 mV of ``valid_error`` at ss_hot. Both versions were
   taken out.

The pair at L 2 and three more repairs
   With the DAC's drivers mended and the pair at L 2 (section "Process skews and the supply"), the sign-off run
   gives 55.3 dB at tt, 51.1 dB at ss_cold, 59.3 dB at ss_hot, 59.0 dB at ff_hot and 54.9 dB at ff_cold, and the
   loop keeps 62.8 degrees at ff_hot. At ss_cold the rejection is 53.9 dB from 10 Hz to about 1 kHz, up from 51.2
   dB, so the drain term still sets the floor there, and it falls to 51.1 dB at 10 kHz. At tt and ff_cold it is
   63.8 dB at low frequency, and what is left at 10 kHz is the loop's share: the output must follow VDD closer than
   the loop gain of about 30 at 10 kHz can correct. Three repairs were tried on the schematic at the five corners:

   * Pair at L 3 and RZ at L 250. 53.6 dB at ss_cold and 56.9 dB at tt, 57.2 degrees at ff_hot, and the trim
     step flat only within 3.1 % at ss. It missed at ss_cold.
   * Pair at L 4 and RZ at L 250 (with the DAC's drivers of the time). 55.6 dB or more at every corner and 55.8 degrees at ff_hot, but the trim step's
     flatness reads 4.0 % at tt and 4.5 % at ss_hot against 4 %. It loses an own row.
   * Pair at L 3 and RZ at L 200 (with the DAC's drivers of the time). 55.8 dB or more at every corner, but 52.2
     degrees at ff_hot and 3.1 % of flatness. Two degrees over the phase-margin row at one corner is no margin for
     the crossings, where the loop loses another degree or two, so it was not taken.

   A wider pair at L 3 (W 60) did worse, 53.0 dB at ss_cold. A smaller RZ buys rejection with phase margin at
   about 1 dB for 4 degrees, and the supply dip's overshoot goes the other way with RZ (section "Supply dip with VALID high").
   The next step would be a second stage whose output follows VDD by construction, which is a redesign of
   ``amp_stage`` rather than a resize.

Settling at VALID
-----------------

The close moves VREF by the whole correction times about ten, and VREF's node (R2 and Q3 on the 30 pF filter
capacitor) is outside the loop, so it follows with its own time constant. The caloffset bench now prints
``valid_error_mv``, the distance of VREF at the rise of VALID from its final value (averaged from 170 to 180 us),
as the startup bench does. Figures below are from ``signoff sim signoff/bandgap.toml caloffset`` at the five
corners with ``--at vos_lsb=-15.5,-0.5,0.5,15.5``, and the waveforms from scratch copies of its run folders with VG
and VREF written out.

With 16 cycles of wait and 16 of run, VALID rose at 87 us and the bench gave:

.. list-table::
   :header-rows: 1

   * - corner
     - -15.5 steps
     - -0.5
     - +0.5
     - +15.5 steps
   * - tt
     - 2.83 mV
     - 0.22 mV
     - 0.00 mV
     - 3.83 mV
   * - ss_cold
     - 4.79 mV
     - 0.67 mV
     - 0.31 mV
     - 4.19 mV
   * - ss_hot
     - 5.54 mV
     - 0.40 mV
     - 0.01 mV
     - 8.67 mV
   * - ff_hot
     - 1.30 mV
     - 0.08 mV
     - 0.20 mV
     - 3.55 mV
   * - ff_cold
     - 5.00 mV
     - 0.07 mV
     - 0.15 mV
     - 6.05 mV

Where the time goes
   Just before the close, VREF sat 34 mV (tt, +15.5 steps) and 37 to 43 mV (ss_hot, either sign) from its final
   value. The close adds about 10 mV for a microsecond, because the park replica sits 20 to 30 mV above VG, and
   then VREF settles with 5.7 us at tt and 7.4 us at ss_hot. That makes ss_hot the worst corner and asks for about
   32 us from the close to VALID. VG, on the other hand, came within 0.1 mV of its final value 4 us after the
   park's release, and the search does not read VREF. Most of the 16-cycle wait was therefore spent on a node that
   nothing in the search uses.

Attempt 1, a wait of 6 cycles and a run of 34 (RTL, lengthened below)
   ``WAIT_LAST`` went from 15 to 5 and ``RUN_LAST`` from 15 to 33, with the phase counter widened to six bits.
   VALID moved from edge 76 to edge 84 (95 us). ``valid_error_mv`` became 0.12 and 0.17 mV at tt (-15.5 and +15.5
   steps), 0.32 and 0.36 mV at ss_cold, 0.44 and 0.82 mV at ss_hot, 0.03 and 0.08 mV at ff_hot, and 0.37 and
   0.50 mV at ff_cold. At ±0.5 steps it is at most 0.05 mV, and at ±12 steps at most 0.60 mV (ss_hot,
   ``--at vos_lsb=-12,12``). Every code and residual of the caloffset bench came out exactly as before, so the
   shorter wait costs the search nothing. The startup bench gives ``settle`` 95.0 us at every corner, 8 us
   later than before, which is the cost, and ``valid_error`` 0.005 to 0.033 mV. ss_hot at +15.5 steps keeps only
   0.18 mV of margin. A smaller filter capacitor was not tried, because ``noise_wideband`` already reads up to 193 uV against
   200 uV.

A run of 36 cycles for the crossings
   The caloffset bench at the crossings (``make crossings`` with the 34-cycle run) read ``valid_error_mv`` 1.117
   mV at ff with slow passives, 125 C and 1.98 V with +15.5 steps planted, the only value of 32 over the 1 mV
   of ``cal_valid_error``. Slow passives lengthen VREF's time constant there. The run is now 36 cycles and VALID
   rises at 97 us. The same crossings then gave 0.862 mV at that case and at most 0.363 mV elsewhere, with every
   other row of the startup, caloffset and rsthold benches met and ``settle`` at 97.0 us (``signoff sim
   crossings/crossings.toml startup caloffset rsthold`` at the eight crossings). Three microseconds of margin are
   left on ``settle``. A 2 % slow clock would still give VALID at 98.7 us.

The reset benches follow the new timing. rsthold holds rst_n low from 100 to 120 us, after VALID, and reads the
supply current from 110 to 120 us. rstsearch now resets at 32.2 us, 4.2 us into the second trial, where the
old bench reset 3.2 us into the first. At the same point of the first trial (23.2 us) VREF is still charging at
ss_cold. It read 0.69 V there and kept rising at about 55 mV/us through the reset (scratch copy of that run), so
``reset_search_vref_min`` gave 0.688 V against 0.8 V for the ramp and not for the reset. The second trial holds
the output lower, at 0.62 to 0.73 of VDD against 0.76 to 0.91 in the first (``out_at_reset_share``), but still
at least 0.54 V above the highest VG of the run (``vg_max``). There ``reset_search_vref_min`` gives 1.054 to 1.182 V and ``reset_search_residual`` 0.005
to 0.28 LSB (``signoff sim signoff/bandgap.toml rstsearch`` at the five corners).

A shorter sequence for a clock 10 % off
---------------------------------------

VALID rises a fixed number of cycles after rst_n's release, so its time follows the clock. With 86 cycles (wait
6, hold 2, search 5 x 8, close 2, run 36) and the release at 12 us, VALID came 11 us + 86 x 1.1 us = 105.6 us
after the start on a 1.1 us clock, against 100 us. The sequence is now 80 cycles: the same wait, hold and close,
trials of 6 cycles and a run of 40. Each trial keeps its equalizing cycle and its strobe cycle, so d1 has four
cycles from eq's fall to the strobe. VALID then rises at 91.0 us on a 1 us clock, 98.9 us on 1.1 us and 83.8 us
on 0.9 us. The run was 38 cycles at first (78 in all), and the figures below that name the 78-cycle sequence are
from then. Rows ``settle_clock_slow`` (startup at 1.1 us) and ``cal_clock_fast`` and ``cal_clock_fast_valid``
(caloffset at 0.9 us, ±0.5 and ±15.5 units planted) hold it there. Figures below are from ``signoff sim
signoff/bandgap.toml`` with the bench, the five corners and the ``--at`` values named.

How fast d1 settles
   We measured the first stage in the search with a scratch deck, the caloffset deck with no offset planted and
   the clock stopped right after eq falls (``clk_cycles`` 20 for the first trial, 44 for the fifth), with d1
   written out for 40 us. A straight line through ln|d1 - final| from 0.3 us after eq's fall, between 60 % and 5 %
   of the remaining step, gives the time constant. The first 0.3 us are left out because the release of eq
   kicks d1 by up to 10 mV at ff_hot. The time constant is 0.55 and 0.58 us at ss_cold (first and fifth trial),
   0.57 us at tt, 0.66 and 0.67 us at ss_hot, 0.46 us at ff_hot and 0.67 and 0.68 us at ff_cold, and d1 stays
   within 1 mV of its final value from 1.3 to 2.5 us after eq's fall. Four cycles on a 0.9 us clock leave 3.6 us,
   more than five time constants. The 2 us quoted under "A missed bit at ss_cold under mismatch" is not what this
   circuit shows.

The mismatch set that once missed a bit
   Four settling cycles once missed a bit in the ss_cold mismatch set (section "A missed bit at ss_cold under
   mismatch"), so that set was run again with the 6-cycle trials (``signoff sim signoff/bandgap.toml mc --corner
   ss_cold --samples 20 --seed 2001``). At 1 us it gives 0.08 to 5.69 mV from the mismatch-free part, 3.22 mV
   rms as with 8-cycle trials, and no sample misses a bit. A scratch copy of the tree with ``clk_period`` at
   0.9 us in the mc deck gave every sample the same code and 0.08 to 5.70 mV.

The run from the close to VALID
   The run was first kept at 36 cycles (a scratch copy of the tree with ``RUN_LAST`` at 35). On a 0.9 us clock
   caloffset at ss_hot then read ``valid_error_mv`` 1.046 mV with +15.5 units planted and 0.431 mV with -15.5,
   so 32.4 us from the close leaves too much of VREF's step. With 38 cycles (34.2 us) the same cases read 0.82
   and 0.338 mV, and the run became 38 cycles, with settle on a 1.1 us clock at 96.7 us.

A run of 40 for the crossings
   ``make crossings`` with the 38-cycle run read ``cal_clock_fast_valid`` 1.034 mV at ff with slow passives, 125
   C and 1.98 V, +15.5 units planted on a 0.9 us clock, the only one of 32 values over 1 mV at the eight
   crossings. Slow passives lengthen VREF's time constant there, as they did for the 36-cycle run on a 1 us clock
   (section "Settling at VALID"). The run is now 40 cycles (36 us at 0.9 us), and ``signoff sim
   crossings/crossings.toml caloffset --corner ff_highrc_hot,ss_hot --at vos_lsb=15.5,-15.5 --at
   clk_period=0.9e-6`` then gave 0.819 and 0.276 mV at that crossing and 0.642 and 0.267 mV at ss_hot. VALID rises
   80 cycles after the release, at 91 us on a 1 us clock and at 98.9 us on a 1.1 us clock, so ``settle_clock_slow``
   keeps 1.1 us of margin. That margin is exact, since VALID is counted in cycles and VREF has settled by then.

With the 78-cycle sequence (a run of 38) caloffset gave ``valid_error_mv`` as follows (``--at vos_lsb=-15.5,-0.5,0.5,15.5``,
once with ``--at clk_period=0.9e-6`` and once at the default period of 1 us):

.. list-table::
   :header-rows: 1

   * - corner
     - -15.5 units
     - -0.5
     - +0.5
     - +15.5 units
   * - tt, 0.9 us
     - 0.110 mV
     - 0.017 mV
     - 0.010 mV
     - 0.162 mV
   * - tt, 1 us
     - 0.058 mV
     - 0.008 mV
     - 0.004 mV
     - 0.084 mV
   * - ss_cold, 0.9 us
     - 0.229 mV
     - 0.096 mV
     - 0.124 mV
     - 0.451 mV
   * - ss_cold, 1 us
     - 0.160 mV
     - 0.027 mV
     - 0.044 mV
     - 0.232 mV
   * - ss_hot, 0.9 us
     - 0.338 mV
     - 0.109 mV
     - 0.144 mV
     - 0.820 mV
   * - ss_hot, 1 us
     - 0.232 mV
     - 0.034 mV
     - 0.055 mV
     - 0.474 mV
   * - ff_hot, 0.9 us
     - 0.025 mV
     - 0.003 mV
     - 0.004 mV
     - 0.062 mV
   * - ff_hot, 1 us
     - 0.011 mV
     - 0.001 mV
     - 0.002 mV
     - 0.029 mV
   * - ff_cold, 0.9 us
     - 0.268 mV
     - 0.104 mV
     - 0.094 mV
     - 0.549 mV
   * - ff_cold, 1 us
     - 0.179 mV
     - 0.041 mV
     - 0.033 mV
     - 0.306 mV

Every code and residual came out as with 8-cycle trials (the sign-off run before this change), at both clock
periods: ``residual_lsb`` 0.03 to 0.69 units with ±0.5 and ±15.5 units planted (ss_cold, -15.5) and 0.07 to 0.41
units with ±12 (ss_cold). With ±12 units and the 0.9 us clock ``valid_error_mv`` is at most 0.628 mV (ss_hot,
+12). The startup bench gives ``t_settle_us`` 89.0 us at every corner at 1 us and 96.7 us at 1.1 us, with
``valid_error_mv`` 0.002 to 0.045 mV and 0.001 to 0.018 mV, the same codes (15 to 17) and VREF 1.2328 to
1.2406 V. A caloffset run takes about 55 s and a startup run about 60 s on this machine with other work beside
them, and the new rows add 20 caloffset runs and 5 startup runs to the sign-off run.

The benches take the clock period as ``clk_period`` (default 1 us) in the power-up stimulus, where the pulse's
width and period follow it. Their reading times were checked against VALID at 82.0 to 96.7 us:

* rstsearch resets at 29.2 us. The second trial's code is set at 25 us, eq falls at 26 us and the strobe comes at
  30 us, so the reset lands in the last settling cycle with the output high (0.63 to 0.74 of VDD,
  ``out_at_reset_share``), as 32.2 us did in the old second trial. At ss_cold VREF is still charging there
  (0.973 V, rising at about 37 mV/us in a scratch copy of that run with VREF written out), and its lowest value
  after the reset is its value at the reset. The reset itself pulls VREF down at no corner.
  ``reset_search_vref_min`` gives 0.973 to 1.185 V and ``reset_search_residual`` 0.07 to 0.37 units (ss_cold).
* rsthold keeps its reset from 100 to 120 us, which is still after VALID on a 1.1 us clock.
  ``reset_hold_vref_max`` gives 1.247 to 1.257 V and ``reset_hold_current`` 12.6 to 27.8 uA (ff_hot), and VALID
  rises again at 197.0 us.
* The caldrift and tccal calibration runs read the code at 55 us and end at 56 us. The search ends at 49 us on a
  1 us clock and at 52.7 us on a 1.1 us clock.
* The dip bench stops the clock after 96 cycles, whose last edge comes at 96 us on a 1 us clock and 105.5 us on
  a 1.1 us clock, after VALID and before the dip at 110 us. At tt with a dip to 1.3 V it gives the same 104.8 mV
  and 17.1 us as the sign-off run before this change (``signoff sim signoff/bandgap.toml dip --corner tt --at
  vdip=1.3``).
* The ramp bench's clock runs to 95 us after the ramp at any period. At tt VALID now rises 79.0 us after the end
  of a 1 us and of a 1 ms ramp, with 0.47 units of residual (``signoff sim crossings/crossings.toml ramp --corner
  tt --at ramp=1u,1m``).
* caloffset, startup and the mc bench read after 100 us, 160 us and 92 us, all after VALID on a 1 us clock. The
  mc bench runs at 1 us only, and on a 1.1 us clock its window would open 37 us after the close.

The flow now closes the SAR's timing at 900 ns with the controls held to the first 250 ns of their cycle, as
before. ``flow/run_flow.py`` gives 0 routing violations, 246.53 ns of setup slack (slow, the output budget of
``park``) and 0.184 ns of hold slack (fast), and the recovery of rst_n has 798.7 ns. The logic bench gives
failures = 0 over 188 calibrations (56678 checks) and unknown_outputs = 0 over 1464 samples.

The crossings and the process skews were run again with the 80-cycle sequence (section "Runs outside CI"). The
mismatch runs on other seeds and the calibration records on the model were not run again with it.

Supply dip with VALID high
--------------------------

The dip bench drops the supply to 1.5 V or 1.3 V for 10 us with 1 us edges, after calibration. At 1.5 V VREF
moves by less than 2 mV. At 1.3 V, P3 has about 60 mV across it and VREF sags by 55 to 66 mV. The amplifier then
sees b below a and drives VG to its bottom rail (10 mV at tt against the replica's 75 mV), the Miller capacitor
takes on about 0.19 V more than in normal running, and MP2 is almost off. When the supply returns, the output
stage first keeps pulling VG down for about 0.5 us and then pulls it up with about 2.5 uA, so VG lags its final
value by up to 155 mV at tt and 170 mV at ss_hot for 1.5 to 3 us. P3 runs at about 7.6 uA instead of 3 uA
meanwhile and puts about 5 pC into VREF's 30 pF, 2 pC of which refill the sag. The rest is the overshoot (86 mV at
tt, 118 mV at ss_hot, 7 mV at ff_cold), and VREF, which is outside the loop, decays from it with its own time
constant of 6 to 7 us. The start-up cell takes no part (its kick node stays below 3 mV).

Limiting the overshoot at its cause is not cheap here. In scratch copies of the dip deck, RZ at L 600 cut it to 50
mV at tt and 85 mV at ss_hot, but cost 2 to 8 dB of rejection at 10 kHz at every corner. A larger MP2 or tail moved
VREF by 7 to 13 mV at trim 16, and a capacitor from VG to VDD or a smaller CC did no better. An ideal clamp that
keeps VG within 60 mV of the replica gave 26 and 49 mV, but the two device versions tried cut the loop gain or
broke the operating point at ss_hot. The overshoot is therefore stated in the datasheet, and VALID does not fall
in a dip. A brown-out monitor that sees such a dip should assert rst_n, which runs calibration again.

CI time
-------

The clean-clone CI took 1779 s before this work, and the planted flat-reference fault alone ran the trimstep bench
for 12 minutes (five codes, each a DC sweep from -40 to 125 C in 5 C steps, and every point of a DC sweep ends in
gmin stepping under the sign-off's ``hsa`` setting). The trimstep bench now sweeps in 15 C steps, which gives the
flatness within 0.004 % of the 5 C sweep at tt and ss_hot and takes 1 min 43 s for the two corners instead of 5 min
45 s. The tccal bench sweeps in 15 C steps too (box TC at most 0.16 ppm/C below 5 C steps over its 20 samples).
The tc bench keeps 5 C steps, since it gives the specification's TC row.

A clean clone's CI took 81.5 minutes on a slower host of the same kind (spec check 4200 s) against 26 to 32
minutes on this machine, and the limit is 120 minutes. On a busy host the spec check's 8 workers are never idle,
so its wall time is the summed run time of its runs over 8, and never less than its longest single run. We
therefore budget run time and not one host's wall clock. The summed run time with the clock-period rows of the
shorter calibration sequence in (5 more startup and 20 more caloffset power-ups) must be no more than before on the
same host, and no single run may take longer than 6 minutes on the slow host, which is about 2 minutes here.

A run lasts from the first to the last file of its folder, by ``os.lstat``. Each folder links ``cal_sar.vvp``, and
the link's own time is taken, not the time of the build that it points to.
``python3 scripts/ci_time.py build/signoff/bandgap/spec`` prints the runs, the summed run time and the longest run
of each bench, and the totals.

The before columns come from a clean-clone CI of the tree before the changes below, on this machine's 8 cores
(wall time 1929 s, spec check 1591 s, faults 314 s). The after columns come from the clean-clone CI of the tree
with every change below, the 80-cycle sequence, the 25 clock-period runs and the drift row in (wall time 1809 s,
spec check 1458 s, faults 326 s).
No other simulation ran beside either. The flow and trimstep were not changed, and their longest runs moved by
run-to-run spread only (flow 124 and 155 s, trimstep 126 and 150 s).

.. list-table::
   :header-rows: 1

   * - bench
     - runs before
     - summed before (s)
     - longest before (s)
     - runs after
     - summed after (s)
     - longest after (s)
   * - caldrift
     - 5
     - 2904
     - 616
     - 20
     - 2048
     - 118
   * - tccal
     - 20
     - 2087
     - 119
     - 20
     - 2027
     - 123
   * - mc
     - 20
     - 1689
     - 98
     - 20
     - 1114
     - 64
   * - caloffset
     - 30
     - 1610
     - 73
     - 50
     - 1676
     - 49
   * - line
     - 30
     - 877
     - 49
     - 30
     - 871
     - 41
   * - trimstep
     - 5
     - 571
     - 126
     - 5
     - 646
     - 150
   * - tc
     - 5
     - 430
     - 111
     - 5
     - 397
     - 91
   * - rsthold
     - 5
     - 422
     - 94
     - 5
     - 456
     - 111
   * - dip
     - 10
     - 389
     - 46
     - 10
     - 446
     - 54
   * - dropout
     - 5
     - 356
     - 114
     - 5
     - 359
     - 114
   * - startup
     - 5
     - 270
     - 65
     - 10
     - 330
     - 39
   * - rstsearch
     - 5
     - 232
     - 57
     - 5
     - 308
     - 70
   * - flow, model, load, viloop, loop, noise, psrr, logic
     - 28
     - 395
     - 124
     - 28
     - 426
     - 155
   * - spec check
     - 173
     - 12231
     - 616
     - 213
     - 11104
     - 155

With the new rows in, the summed run time is 11104 s against 12231 s, and the longest run is 155 s against
616 s. The longest runs are now the flow and trimstep's tt run, at 2.65 times (the slow host's summed run time
against this machine's) about 6.6 to 6.8 minutes on the slow host, over the 6-minute aim. Splitting trimstep by code
would need its flatness and span taken across runs, which benches cannot share, and the flow is one OpenROAD run.
Neither was tried.

Four caldrift pieces with 15 C sweeps
   The bench ran six power-ups and six 5 C sweeps in one run, about 10 minutes a corner here. Its rows now carry
   ``at = {cal_temp = [-40, 125], offset_lsb = [-12, 12]}`` and each run reads ``SIGNOFF_CAL_TEMP`` and
   ``SIGNOFF_OFFSET_LSB``, so the four pieces run side by side. Benches share no results, so every piece calibrates
   and sweeps its own offset-free part at its calibration temperature. That costs two more power-ups a corner,
   which the 15 C sweeps pay back (12 points instead of 34, each ending in gmin stepping). A piece takes two
   power-ups and two sweeps, 112 to 168 s here. ``signoff sim signoff/bandgap.toml caldrift`` at the five corners
   found the same six codes at every corner as the CI run before, and the rows read:

   .. list-table::
      :header-rows: 1

      * - corner
        - caldrift_tc, 5 C, one run
        - caldrift_tc, 15 C, worst piece
        - caldrift_err, 5 C
        - caldrift_err, 15 C
      * - tt
        - 25.219 ppm/C
        - 25.115 ppm/C
        - 0.6242 mV
        - 0.6232 mV
      * - ss_cold, ss_hot
        - 26.341 ppm/C
        - 26.182 ppm/C
        - 0.9893 mV
        - 0.9892 mV
      * - ff_hot
        - 24.437 ppm/C
        - 24.372 ppm/C
        - 0.4273 mV
        - 0.4249 mV
      * - ff_cold
        - 24.775 ppm/C
        - 24.759 ppm/C
        - 0.4028 mV
        - 0.4022 mV

   Every third point of the 5 C sweeps of the CI run gives exactly the 15 C figures of each piece, so the split
   itself changes nothing and the sweep step accounts for the whole difference.

A 250 ns print step in startup, caloffset and mc
   ngspice takes the print step as its largest time step when the ``tran`` line gives none, so the 20 ns step made
   a 180 us power-up take at least 9000 points. Scratch copies of the startup deck at tt took 45 s at 20 ns, 33 s at
   100 ns, 22 s at 250 and at 500 ns and 25 s at 1 us, and printed the same figures. At 250 ns, ``signoff sim`` of startup and caloffset at the five
   corners and of mc on its 20 samples gave the same codes, residuals, currents and settling times as the CI run
   before. VREF and its averages moved by at most 2 uV, ``valid_error`` by at most 0.002 mV (0.015 to 0.014 mV at
   ss_cold, 0.008 to 0.006 mV at ss_hot) and ``cal_valid_error`` by at most 0.001 mV (0.644 mV at ss_hot, +15.5
   steps, as before). The mc figures were the same to the last digit that the bench prints.

   The same step moved the peaks that rsthold, rstsearch and dip measure on fast edges: ``reset_hold_vref_max`` by
   up to +0.10 mV (tt), ``reset_search_vref_min`` by up to -0.33 mV (ff_hot), ``dip_excursion`` by up to -0.87 mV
   (ff_hot, 1.3 V) and ``dip_recovery`` by up to -0.10 us. Those three decks keep 20 ns.

The calibration power-up of caldrift and tccal
   The 78-cycle sequence ends the search at 49 us, so the calibration deck that caldrift and tccal share now stops
   at 56 us instead of 74 us, and it prints every 250 ns like the other power-up decks. ``signoff sim
   signoff/bandgap.toml tccal caldrift`` (build/cal250, five cores shared with another job) found every caldrift
   code of the CI run before at the five corners and every tccal code of its 20 samples, and the tccal figures were
   the same to the last printed digit (the sweeps are unchanged). Its caldrift pieces took 86 to 110 s and its tccal
   samples 99 to 140 s, with the machine fully loaded.

What was left as it was
   tccal already sweeps in 15 C steps. Its mismatch-free part is half of each run and cannot be shared between
   samples. A longer iteration limit does not spare the gmin
   stepping of a DC sweep: a 15 C copy of the tc deck at tt took 87 s with ``itl2=400`` against 24 s without it,
   with every point still ending in gmin stepping. Twelve separate operating points at the same temperatures took
   27 s and needed gmin stepping too.

Model
-----

VALID before VREF has settled after a large correction
   The model's settling term TAU (5.8 us at tt, 7.3 us at ss_cold and ff_cold, from R2 and Q3 on the 30 pF filter
   and the 2 pF load) showed that VALID, then 16 cycles after the close, came less than three time constants after
   a step of up to 10.4 times the corrected offset. The run phase became 36 cycles (section "Settling at VALID"),
   and 38 with the shorter trials.

Parameter overrides that Icarus ignores
   Icarus compiles an instance with an override of a parameter that the module does not declare, without a
   warning, so a misspelt name silently keeps its default. The model bench checks the names that it passes
   against the model's declarations and stops on an unknown or missing one. This caught the supply runs, which at
   first ran before TAU was fitted.

A DC servo that carried the divider's noise
   The first decision-noise run gave 199 uV rms (0.68 steps). The servo that holds the amplifier output at the
   comparator's threshold compared a filtered copy of the output with the divider node itself, so the divider's
   noise reached the input with a gain of 1000. Both inputs of the servo now go through noiseless 1 GOhm and 1 F
   filters, and the estimate was 36 uV (0.12 steps, tt), and is 32 uV (0.11 steps) on this tree.

Runs outside CI
---------------

These runs use the circuit as committed, with the three drawn leaves extracted, and are repeated with the make
targets named. Nothing in them gates CI.

Crossings (``make crossings``, ``crossings/crossings.toml``)
   The startup, loop, line, trimstep, caloffset, rsthold and viloop benches ran at eight crossings that no locked
   corner covers: ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, ff with typical passives at -40 C and 1.98 V, tt
   with slow passives at -40 C and 1.98 V, ss with fast passives at -40 C and at 125 C (1.62 V), and ff with slow
   passives at 125 C and 1.98 V and at -40 C and 1.62 V. The 80-cycle sequence changed only the benches with the
   SAR acting, so startup, caloffset and rsthold were run on it (``signoff sim crossings/crossings.toml startup
   caloffset rsthold`` at the eight crossings) and loop, line, trimstep and viloop come from ``make crossings`` on
   the 78-cycle sequence, with the same circuit. Every row was met: VREF 1.2325 to 1.2386 V, line at most 0.64 mV
   (1.58 mV at code 31), phase margin 61.4 degrees or more, settling 91.0 us (98.9 us on a 1.1 us clock),
   residual at most 0.68 units (±0.5, ±12 and ±15.5 steps, on 1 us and on 0.9 us clocks), VREF at VALID within
   0.48 mV of final with offsets planted on a 1 us clock, 0.82 mV on a 0.9 us clock (ff with slow passives, 125
   C, +15.5 units) and within 0.08 mV without offsets, VREF at most 1.2613 V through the held reset, trim step flat
   within 1.83 % with a span of 4.26 mV or more, and 73.6 degrees or more on the V-to-I loop. The supply current
   row, which applies at typical only, read 34.0 uA at ss with fast passives at 125 C (17.2 to 34.0 uA over the
   crossings). On the 78-cycle sequence (a run of 38) VREF at VALID read 1.034 mV there on a 0.9 us clock, which
   is why the run is 40 cycles (section "A shorter sequence for a clock 10 % off").

Process skews (``make crossings``, the same benches)
   sf and fs at -40 C and 1.62 V, at 125 C and 1.62 V and at 125 C and 1.98 V, each with slow and with fast
   passives, on the 80-cycle sequence (``signoff sim crossings/crossings.toml startup line trimstep caloffset
   rsthold viloop`` at the twelve skews; loop from ``make crossings`` on the 78-cycle sequence, the same circuit).
   Every row was met: VREF 1.2306 to 1.2378 V, line at most 0.57 mV (1.51 mV at code 31), 0.06 mV at fs with slow
   passives, 125 C, 1.62 V, phase margin 60.6 degrees or more, settling 91.0 us (98.9 us on a 1.1 us clock),
   residual at most 0.69 units on 1 us and 0.9 us clocks, VREF at VALID within 0.47 mV of final on a 1 us clock and
   0.79 mV on a 0.9 us clock, VREF at most 1.2625 V through the held reset, trim step flat within 1.95 % with a span
   of 4.31 mV or more, and 75.9 degrees or more on the V-to-I loop. The V-to-I loop's DC gain falls to 35.5 dB at
   fs, 125 C (62.5 dB at tt), because its OTA's mirror load is squeezed by a forcing gate near VDD; x then sits
   2.3 mV above vflat, 0.2 % of the unit current. The supply current read up to 34.3 uA at fs with fast passives,
   125 C, 1.98 V (17.1 to 34.3 uA over the skews).

Supply ramps (``make crossings``, ramp bench)
   Ramps of 1 us and 1 ms, with rst_n released 2 us after the ramp, at the five corners, on the 80-cycle sequence
   (``signoff sim crossings/crossings.toml ramp --at ramp=1u,1m``): VALID 81 us after the ramp's end, VREF 1.2328
   to 1.2406 V, residuals of at most 0.47 units, and VREF at most 1.2573 V after the ramp. An earlier 1 ms run at ff_hot reported VALID during the ramp: its ratio
   measure (VALID over VDD) tripped while VDD was a few millivolts and leakage held VALID at a share of it. The
   bench now measures VALID against half the final supply.

Mismatch on other seeds (``make mc100``)
   100 samples at tt (seed 1001): after calibration 0.01 to 6.41 mV from the mismatch-free part (2.47 mV rms),
   before it -23.6 to +20.0 mV. 20 samples at ss_cold (seed 2001): 0.06 to 5.63 mV (3.22 mV rms). 20 samples at
   ff_cold (seed 3001): 0.35 to 6.26 mV (2.70 mV rms). The row of 12 mV applies at 27 C; before the bit timing was
   lengthened the ss_cold set had one sample at 12.25 mV (see below). These figures are from before the shorter
   sequence. With trials of 6 cycles the ss_cold set gave 0.08 to 5.69 mV (section "A shorter sequence for a clock
   10 % off"), and the tt and ff_cold sets were not run again.

Calibration records on the model (``make model-records``)
   The SAR's RTL around the model with the tt parameters of this tree and 32 uV of decision noise: planted
   offsets over 1.5 times the DAC range end within 1.96 mV of the ideal part wherever the code is 1 to 30, offsets
   of up to 15 steps calibrated at -40, 27 or 125 C drift by at most 0.37 mV against the offset-free part over
   temperature, and 500 Gaussian offsets (sigma 1.15 mV) give an error sigma of 0.94 mV, worst 2.41 mV. The drift
   was 1.40 mV before the DAC's drivers changed, when the step's own coefficient was 189 ppm/K. It is now -50
   ppm/K.

A missed bit at ss_cold under mismatch
   In the first 20 mismatch samples at ss_cold (``make mc100``, seed 2001) one sample ended 12.25 mV from the
   mismatch-free part. Its closed-loop offset asked for code 11, but the search returned code 7. At the code-8
   trial the amplifier output was still rising through VDD/2 at the strobe: d1, whose time constant is about 2 us
   at ss and -40 C (some 20 MOhm on 0.15 pF), still held the rail of the previous trial. Tying d1 to d2 for the
   first cycle of each trial (``eq``) removed that memory but not the cure for small overdrives, because d1's
   balance point sits 30 mV from d2 there. With two cycles of settling the sample still missed, with four it
   missed, with six and with ten it found the right code (scratch runs of the same sample). Each bit now has the
   equalizing cycle, six cycles of settling and the strobe.

The mismatch bench's uncalibrated figure
   The mc bench took VREF before the search as the uncalibrated value. With the filter capacitor VREF is still
   charging then, so the figure mixed in the charging. The uncalibrated VREF now comes from a DC operating point
   at code 16, for the sample and for the mismatch-free part alike.

Drift of calibrated parts
-------------------------

Calibration nulls the amplifier's offset at 27 C with a step that is nearly flat over temperature, so a
calibrated part keeps every error that calibration does not see. Twenty tccal samples at tt on a seed that the
project does not use drift by 2.25 mV rms (design review, finding RV-22), where the drift is the largest less the
smallest error against the mismatch-free part at -40, 27 and 125 C. The project's own seed gives up to 4.7 mV in
the sign-off run. Holding every one of twenty
samples within 3 mV needs a drift sigma of 0.94 mV or less.

How the terms were run
   ``make drift-sensitivity`` runs the drift bench (``benches/drift.py``, a command bench of
   ``crossings/crossings.toml`` that CI never runs) at tt. Each term moves one device, or one group, of the
   mismatch-free part by the kit's 1-sigma mismatch, calibrates it at 27 C with the SAR in caldrift's power-up
   deck, and holds the code through caldrift's closed-loop sweep from -40 to 125 C in 15 C steps, as tccal does.
   Its error is VREF less that of the mismatch-free part run the same way. The bench runs three ngspice processes
   at a time and took 10 minutes for the 31 calibrations and sweeps below.

   .. list-table::
      :header-rows: 1

      * - group
        - devices
        - how they are moved
        - 1 sigma
      * - mirror
        - P1, P2, P3 (four W 7.5 L 18.5 units each), Psense
        - a source in series with the device's gate
        - 0.249 mV (Psense 0.703 mV)
      * - resistors
        - R1 against R2
        - a voltage-controlled source in series with R1 that adds a share of R1's own drop
        - 0.164 % of R2/R1
      * - pnps
        - Q1, Q2 (eight units), Q3
        - a copy of the kit's pnp_05v5_W3p40L3p40 with its IS and BF draws set, one draw at a time
        - a draw of 1 (1/√8 on each of Q2's units)
      * - pair
        - the pair
        - caldrift's planted offset at the + input
        - 0.610 mV
      * - load
        - ML1 against ML2
        - a source in series with ML1's gate
        - 2.435 mV
      * - tail
        - MT (two units) against MB
        - a source in series with MT's gates
        - 1.050 mV
      * - DAC
        - everything in ``cal_dac``
        - the kit's own mismatch in ``cal_dac`` alone, seeds 11 to 16
        - six samples

   The kit's continuous models draw a MOS device's mismatch as a threshold shift only,
   sw_mm_vth0 / sqrt(W L mult) with W and L in um (5.856 mV um for pfet_01v8, 10.89 for pfet_01v8_lvt, 5.456 for
   nfet_01v8_lvt, and 3.356 for nfet_01v8 times a size factor of 1.022 at W 8 L 2), so a gate source is the kit's
   whole MOS mismatch. The kit's toxe mismatch is commented out. A res_high_po unit of W 2 L 27 draws its body (2.06 % /
   sqrt(W L)) and its head (6.3 % / sqrt(W)) apart, 0.31 % of the unit together. The scaled R1 gives both R1's own
   temperature coefficient, and the head's zero coefficient, which is left out, would move the drift by about
   0.04 mV. The pnp draws IS by 0.216 % and BF by 2.49 % a unit, and the kit ties XTI to the IS draw
   (xti = 5.0 (1 + mm_is)) and ISE and VAF to the BF draw. The copy carries all of them.

   The DAC has too many devices for one shift each, so it takes the kit's own draws. A .subckt line that sets
   MC_MM_SWITCH=1 turns the kit's mismatch on for what the cell contains while the header holds 0, because
   ngspice looks a parameter up through the calling subcircuits. We checked that on a case with a known answer
   before using it. Sixty diode-connected nfet_01v8 of W 1 L 1 at 1 uA spread by 4.47 mV with the header's switch
   on (the kit's formula gives 4.52 mV), and gave exactly the same sixty VGS with the switch on in their cell and
   off in the header (scratch deck). The bench repeats the check on twelve devices before every DAC sample: the
   twelve spread by 6.19 mV, draw the same under either header, and sit on the mismatch-free one when their cell
   sets 0.

   Not run: the mismatch of ``bg_bias`` (the amplifier's bias and the DAC's flat reference), of MP2 and the rest of
   the second stage, the comparator, the switches, the start-up and the mirror's drain resistors. Each term is
   one run at +1 sigma, and the sums assume that the error is linear in it. Two terms run at -1 sigma came out as
   exact mirror images (P2: -1.624, -1.642, -1.685 mV; Q1's IS: -0.141, +0.550, +1.822 mV).

Errors and drift by term
   Errors in mV against the mismatch-free part (code 16, VREF 1.2406 V at 27 C), from ``make
   drift-sensitivity`` on this tree. A group's sigma adds its 1-sigma terms with a Gaussian weight each (20000
   draws), and the DAC's is the rms of its six samples.

   .. list-table::
      :header-rows: 1

      * - term
        - code
        - -40 C
        - 27 C
        - 125 C
        - drift
        - group sigma of drift
      * - P1
        - 16
        - -0.528
        - -0.536
        - -0.553
        - 0.025
        - mirror 0.074
      * - P2
        - 16
        - +1.626
        - +1.643
        - +1.686
        - 0.060
        -
      * - P3
        - 16
        - -1.097
        - -1.107
        - -1.132
        - 0.035
        -
      * - Psense
        - 16
        - 0.000
        - 0.000
        - 0.000
        - 0.000
        -
      * - R1 against R2
        - 16
        - -0.712
        - -0.917
        - -1.218
        - 0.506
        - resistors 0.505
      * - Q1, IS and XTI
        - 16
        - +0.142
        - -0.549
        - -1.820
        - 1.962
        - pnps 2.110
      * - Q1, BF
        - 16
        - +0.499
        - +0.422
        - +0.343
        - 0.156
        -
      * - Q2, IS and XTI
        - 16
        - -0.051
        - +0.193
        - +0.642
        - 0.693
        -
      * - Q2, BF
        - 16
        - -0.189
        - -0.158
        - -0.126
        - 0.063
        -
      * - Q3, IS and XTI
        - 16
        - +0.014
        - -0.053
        - -0.174
        - 0.187
        -
      * - Q3, BF
        - 16
        - +0.048
        - +0.041
        - +0.033
        - 0.015
        -
      * - pair
        - 18
        - -0.040
        - -0.163
        - -0.113
        - 0.123
        - pair 0.122
      * - load
        - 18
        - -0.897
        - -0.590
        - -0.500
        - 0.397
        - load 0.396
      * - tail
        - 16
        - -0.325
        - -0.329
        - -0.340
        - 0.015
        - tail 0.015
      * - DAC, six samples
        - 15 or 16
        - -3.832 to +0.064
        - -3.593 to +0.055
        - -3.400 to +0.046
        - 0.018 to 0.432
        - DAC 0.261

   The group sigmas add to 2.23 mV root-sum-square, and every 1-sigma term with its own weight, with the DAC's
   samples beside them, gives 2.21 mV. Both sit on the 2.25 mV rms of the twenty tccal samples, so the terms that
   were not run are small. Six samples of the kit's own mismatch in ``bg_qarray`` alone (seeds 21 to 26, printed
   beside the rest) drift by 0.02 to 3.63 mV, 1.71 mV rms, against the 2.11 mV of the pnps' shifts.

Where the drift comes from
   The pnps alone give 2.11 of the 2.23 mV, and Q1's IS draw 1.96 mV of that. The kit draws a pnp's XTI with its
   IS, so the same draw that lowers VBE by VT times 0.216 % also tilts it by VT times 0.011 times ln(T / 303 K),
   and R2/R1 (9.75) carries the difference of Q1 and Q2 to VREF. That term is -0.55 mV at 27 C but -1.82 mV at
   125 C, which is why a part's drift does not follow its error at 27 C. Q2's eight units cut its share by √8.
   Everything but the pnps adds to 0.71 mV.

   The mirror sets much of the error at 27 C (P2 1.64 mV, P3 1.11 mV and P1 0.54 mV a sigma), but each of its
   terms moves by less than 0.06 mV over temperature. A threshold shift gives a current share of gm/ID times the
   shift, which falls about as fast as VT grows, because the PMOS overdrive rises with the PTAT current and with
   the falling mobility. Each share reaches VREF with a weight that grows as VT, so the product is nearly flat. The
   mirror is held by the mismatch row at 27 C and costs the drift nothing worth cutting.

   The resistor ratio is a PTAT error (0.164 % of 0.61 V) and drifts by 0.51 mV a sigma, most of it R1's, which has
   4 units against R2's 39. The load, referred to the input through gm_load / gm_pair, drifts by 0.40 mV a sigma,
   and the pair's flat offset by 0.12 mV.

The DAC's share
   The pair and load terms are calibrated with the real DAC, so they already carry the trim step's change over
   temperature times their correction. The pair term shows it alone, since a threshold shift of a pair in weak
   inversion is a flat offset: 0.12 mV of drift for 0.61 mV of correction, or 0.23 mV sigma for the amplifier
   offset sigma of 1.15 mV. ``signoff sim signoff/bandgap.toml trimstep --corner tt`` gives a step flat within
   0.963 %, and 11.8 x 1.15 mV x 2 x 0.963 % bounds the same share at 0.26 mV. The DAC's own mismatch adds 0.26 mV
   (six samples). Two of those six samples also ended one step off at 27 C (code 15, -3.2 and -3.6 mV at VREF,
   where the mismatch-free part finds 16), an error at 27 C rather than drift, which was not followed up here.

What to cut
   The cuts below were scaled from the table before any was made. A larger load was to be tried only if the load dominated, and it gives 0.40 of 2.23 mV. The pnps are the term to cut, and no other cut matters before them. Each pnp unit draws its
   own mismatch, so the pnp sigma falls as the square root of the unit count when Q1, Q2 and Q3 grow together at
   a fixed N of 8. Scaled from the table, with the other terms as they are unless named:

   .. list-table::
      :header-rows: 1

      * - Q1, Q2 and Q3 units
        - R1
        - load
        - drift sigma
      * - 1, 8 and 1 (today)
        - 4 units
        - W 4 L 10
        - 2.23 mV
      * - 8, 64 and 8
        - 4 units
        - W 4 L 10
        - 1.03 mV
      * - 8, 64 and 8
        - four strings of 4 units
        - W 4 L 10
        - 0.94 mV
      * - 8, 64 and 8
        - four strings of 4 units
        - W 8 L 20
        - 0.87 mV
      * - 12, 96 and 12
        - 4 units
        - W 4 L 10
        - 0.93 mV
      * - 12, 96 and 12
        - four strings of 4 units
        - W 4 L 10
        - 0.84 mV

   Eight times the pnp area needs a redrawn ``bg_qarray`` (about 80 active units and a ring of dummies) and lowers
   Q1's and Q2's current density by 8, so VBE falls by about 54 mV and R2/R1 must be set again with ``make
   ratio``. R1 as four parallel strings of four units keeps its value with four times the area. The load at
   W 8 L 20 keeps its W/L and so its VSG and the pair's headroom, and only then would its first-stage time
   constant, the loop's phase margin and the trim step need checking again. We suggest the pnps at 8, 64 and 8
   units with R1 in four strings as the next cut, which is expected to drift by 0.94 mV sigma, at the budget. The
   larger load takes it to 0.87 mV, and 12, 96 and 12 units with R1 in four strings to 0.84 mV. These figures are
   scaled from the runs above. One scaling was checked in a scratch copy of the bench with every pnp of
   ``bg_qarray`` repeated eight times and nothing else changed. Q1's IS draw then drifts by 0.69 mV a sigma and
   Q2's by 0.24 mV, against 0.69 and 0.25 mV scaled, and VREF at 27 C falls to 1.1854 V (55 mV lower) until R2/R1
   is set again.

The pnps at 8, 64 and 8 units
   The first cut grew Q1, Q2 and Q3 to 8, 64 and 8 units of pnp_05v5_W3p40L3p40 with a ring of 40 dummies, each
   unit its own instance. A unit then carries an eighth of its branch (0.375 uA at 27 C), so ``make ratio`` was
   run on one unit at that current. It gave A = 22.45 and R2/R1 = A / ln 8 = 10.79, against 20.32 and 9.77 at 3
   uA. The closed loop wants a little more. R1's temperature coefficient (490 ppm/K) makes the branch current fall
   behind PTAT, which steepens VBE3 by about NF VT times 490 ppm/K (13 uV/K) and adds about 0.07 to the ratio. With
   R2 at 43 units (10.75) the tc bench at tt gave 33.5 ppm/C with its peak at 20 C and VREF at 1.2397 V, and 44
   units would have moved the peak to about 55 C (scaled from that sweep). R2 was therefore 43 units and a
   parallel pair, 43.5 units or 10.875, which gave 23.3 ppm/C at tt with the peak between 35 and 50 C and VREF at
   1.2464 V. The figures of this entry and the next two are on the schematic (``signoff sim
   signoff/bandgap.toml BENCH --schematic``), since the layouts of the old arrays did not match the new
   schematics. The schematics, the layout and the bench changes were committed and then taken out again,
   because line_codes failed.

Attempt 1, the pnps alone (R1 of 4 units, load W 4 L 10)
   ``tccal`` at tt on the configuration's own seed, 20 samples: the drift (largest less smallest error against the
   mismatch-free part at -40, 27 and 125 C) was at most 2.50 mV (sample 2) and 1.19 mV rms, and no sample was over
   3 mV, against 4.73 mV and three samples over with the old array. The calibrated samples' box TC was 22.9 to
   28.7 ppm/C and their error at 27 C -5.43 to +5.38 mV. The drift bench's pnp terms (``DRIFT_ONLY=pnp``, each
   unit of a group moved by 1/√units of a draw) gave 0.82 mV sigma for the pnps, with Q1's IS draw at 0.76 mV and
   Q2's at 0.27 mV. That is the study's 0.69 and 0.25 mV scaled by √8, times the 11 % that R2/R1 grew. With the
   study's 0.71 mV of other terms it adds to 1.08 mV, beside the 1.19 mV rms of the twenty samples.
   ``startup`` at tt gave VREF 1.2464 V, settling in 97.0 us, 23.85 uA and code 16. ``loop`` gave 74.9 degrees at
   tt, 87.8 at ss_cold, 78.7 at ss_hot, 63.3 at ff_hot and 78.8 at ff_cold. ``trimstep`` gave a step of 298.2 uV at tt, flat within 0.81 % with a span of 4.48 mV (1.25 %
   and 4.61 mV at ss). ``tc`` gave 23.3 ppm/C at tt, 27.1 at ss_cold and ss_hot, 24.7 at ff_hot and 24.6 at
   ff_cold. ``line`` at trim 16 gave 0.27 and 1.88 mV at tt (-40 and 125 C), 0.32 and 1.59 mV at ss, 0.22 and 2.35
   mV at ff_hot and 0.16 and 1.51 mV at ff_cold, within its 3 mV but up to five times the old array's 0.50 mV at
   125 C.

   line_codes failed at 125 C and code 31: 5.19 mV at tt, 4.35 mV at ss, 6.71 mV at ff_hot and 3.76 mV at ff_cold,
   against 3 mV (at code 0 and at -40 C it stayed within 0.45 to 0.97 mV). The amplifier's offset moved by only 4
   uV over the supply there, so the error is the mirror's. P1 and P2 carry drain resistors (RDa and RDb, about
   one old R2) so that they see P3's VDS and channel-length modulation drops out of the line. At an eighth of the
   density VBE falls by VT ln 8, and R2 grew by 4.5 units to make it up. VREF stays where it was while a and b,
   and the drains of P1 and P2 above them, fall by about 80 mV at 125 C. At 1.62 V and code 31 P3 has only 0.33 V
   of VDS, and VREF rose 5.2 mV from 1.62 to 1.98 V at tt where the old array's fell 1.0 mV (scratch copies of
   the line deck).

   The first runs of tc, line and trimstep also failed four rows that were not the circuit: tc read 1627 ppm/C at
   ff_hot, line_codes up to 1844 mV, the step's flatness 61 % at tt and the span -48.8 mV at ff_hot. A scratch
   copy of the trimstep deck at tt and code 8 kept a point at 80 C with VREF at 0.257 V and Q3's emitter at 0.252
   V, while P3's gate sat where it did at 65 C, which no solution of the circuit allows. With 500 Newton
   iterations a point (``.option itl2=500``) in place of ngspice's 50 the same sweep was smooth, and the points
   that had converged moved by less than 2 nV. The tc, line, line_codes and trimstep figures above are from runs
   with that option. tccal ran before it, and none of its 40 sweeps has a jump (the largest second difference
   over 15 C steps is 0.42 mV, the bow itself). ngspice keeps such a point without a warning, so the larger array
   needs that option in the closed-loop include.

Attempts 2 and 3
   Attempt 2 put R1 in two parallel strings of eight units (four times its area at the same value) and attempt 3
   added the load at W 8 L 20. Neither touches the mirror's VDS, and in scratch copies of the line deck at tt and
   code 31, 125 C they gave 5.19 and 5.17 mV against 3 mV. They were not run further. R2 at 43 units, which lowers
   VREF by 9 mV at 125 C, gave 4.10 mV there.

   RDa and RDb scaled with R2 (W 1 L 613 in place of L 550) put P1 and P2 back on P3's VDS. With attempt 1 in
   scratch copies of the same deck this gave 1.32 mV at tt and 2.02 mV at ff_hot (code 31, 125 C), and VREF there
   rose by 7.9 mV at 1.62 V and 1.4 mV at 1.98 V. That is the next step, and every row of attempt 1 must then be
   run again.

The drawn plan
   ``layout/core.tcl`` drew the array ten units wide and twelve high (69.7 x 82.5 um, 5750 um² against 1640 um²),
   with Q1's eight and Q3's eight alternating by column in the two centre rows (Q1 in columns 1, 3, 6 and 8), Q2's
   64 in the four rows above and the four below, and e1 and e3 leaving on metal3 columns joined by a bar outside
   the array. The resistor row grew to 53 units (132.5 x 41.0 um), with R2's pair at the centre of the string.
   ``signoff run signoff/core_layout.toml`` on the extracted layouts passed DRC, qarray_dvbe (1.26 to 1.44 %),
   rarray_ratio and pair_offset, but LVS failed on bg_rarray. The pair sits in the middle of R2's string in the layout and at its
   end in the schematic, so netgen's series merge sees one more resistor, although the ratio is exact. A Q2 unit
   lost moves qarray_dvbe by only 0.8 % at 64 units, inside the kit pnp's own 1.3 % of ideality, so the planted
   fault got a row of its own. The same bench biased Q2 at eight times Q1's current, where every unit runs at one
   density and VBE2 equals VBE1 whatever the ideality. That row read below 1e-7 % and caught the fault.

Attempt 4, the drain resistors scaled with R2 (branch ``drift-cut``, not in the design)
   Attempt 1 came back with RDa and RDb at W 1 L 613 (550 x 43.5 / 39), and the schematic of ``bg_rarray`` put
   R2's pair between R2_21 and R2_22, where the layout has it, so LVS passed and ``signoff/core_layout.toml``
   ended in SIGNOFF PASS with the planted Q2 fault caught by qarray_density. ``signoff sim`` on that tree gave
   line_codes at most 2.022 mV (ff_hot) at the five corners, and tccal at tt a drift of 0.15 to 2.03 mV on the
   configuration's seed and 0.19 to 1.87 mV on seed 5001 (box TC 20.6 to 28.1 and 21.4 to 27.3 ppm/C): the row
   of 3 mV met on both. It was taken out again for two reasons.

   - Operating points that are no solution. In the HSPICE mode that signoff's ngspice start-up file sets, every
     point of a DC sweep of this loop needed gmin stepping at least, even at steps of 0.5 mV; without that mode
     the same sweep converged by Newton, and a copy with ideal diodes in place of the kit's pnps converged in that
     mode too. Where gmin and source stepping also fail, ngspice keeps the state of a 10 us transient, before this
     loop has settled. On the larger array that gave line 437.8 mV at code 0 and 125 C, one tccal sample 492.5
     mV, model_agreement 38.3 mV, and a trim_span of 3.935 mV that passed on a point 0.8 mV off (4.48 mV without
     it). A 500 us transient (``optran 1 1 1 100n 500u 0``), a junction shunt of 1e-14 S and the line bench as a
     supply staircase in a transient mended those runs, but the clean-clone CI of that tree still read trim_span
     at -137.4 mV at ff_hot and -7.0 mV at ff_cold, each from two points that went through the transient, and
     trimstep at the crossing ff_typrc_cold read -31.9 mV. A temperature cannot be stepped in a transient, so the
     temperature sweeps need another way to a true point before the cut can come in.
   - VREF at VALID on a 0.9 us clock. R2 at 43.5 units makes VREF's own node about 11.5 % slower. At ff with slow
     passives and 125 C it settles with about 9 us, and cal_clock_fast_valid read 1.418 mV there (0.819 mV on
     this tree) and 1.151 to 1.327 mV at the four skews with slow passives at 125 C, against 1 mV. A filter of 27
     pF in place of 30 gave noise_wideband 200.1 uV at ff_hot against 200, and a longer run breaks
     settle_clock_slow. R1 and R2 of shorter units at more current, or trials of five cycles with a run of 45,
     are the options left.

