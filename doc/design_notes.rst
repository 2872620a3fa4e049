Design notes
============

Failures met while designing, each with its cause and its fix. Figures name the bench and corner that gave them.
Block benches marked "scratch" were run while designing and are not part of the project.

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
   74 degrees for the amplifier alone with a stand-in core. Pamp, which sources the amplifier's bias, has its gate
   on VG, so VG also moves the second stage's sink current. That is a positive local loop of about 0.85 near the
   0.2 MHz crossover. With an ideal bias source in a scratch copy the margin came back to 68 degrees. Pamp's gate
   now sits behind a 1 MOhm res_high_po and a 7 pF PMOS capacitor (a 20 kHz low-pass) in ``bg_mirror``. The loop
   bench then gave 76, 96, 77 and 66 degrees at tt, ss_cold, ss_hot and ff_hot.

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
   a side (80 um²) with wider bias and tail units, and the tail has 56 mV of margin there.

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
