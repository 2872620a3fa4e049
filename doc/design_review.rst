Design review
=============

The plan was reviewed before any circuit work, by reading the specification and the plan and working concrete cases
through them. A second review of the plan added cases R2-1 to R2-4. The first whole circuit was then reviewed by
reading its netlists and running cases that the configuration did not run (RV-1 to RV-11). RV-12 came later, when
the caloffset bench began to read VREF at VALID, RV-13 to RV-19 from a review of the signed-off design at the
process skews and in cases that the configuration did not run, and RV-20 to RV-23 from a review of the offset work
in such cases (a clock 10 % off, a slower host, other mismatch draws held over temperature, a planted offset at
ff_hot). Each row gives the failing case as found, its severity, what the design does about it, and the run that
covers it. Rows and benches named here are those of ``signoff/bandgap.toml``. A run listed as pending in
``signoff/pending`` has not met its row yet. Offsets and residuals written in LSB are units of 0.25 mV at the
amplifier's input, not the trim step of 0.28 to 0.30 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The SAR strobes a Miller-compensated amplifier in open loop. With a GBW of a few MHz and a dominant pole near
       a millisecond, each decision follows the starting point and the earlier bits, giving codes of 24 to 31
       instead of 16 with no mismatch.
     - serious
     - Cc and its nulling resistor are switched out during hold and search (``ccoff``), so the amplifier is a
       fast preamplifier.
     - Row ``cal_offset_residual`` (offsets of -15.5, -0.5, +0.5 and +15.5 LSB, at tt), rows ``vref_typ``,
       ``vref_corners``, ``mismatch``.
   * - DR-2
     - Closing SW_HOLD with the amplifier output at the top rail drives VG to VDD, cuts off the core and the
       amplifier bias, and leaves VREF near 0 with VALID high.
     - serious
     - The SAR parks the amplifier output at a replica of VG (``park``) for a cycle before SW_HOLD closes; the
       amplifier's whole bias comes from ``bg_bias``, which does not depend on VG; ``bg_startup`` stays armed
       whenever the core current is low.
     - Rows ``cal_close_vref`` and ``cal_close_current`` (both last-decision signs, at tt), ``vref_corners``,
       ``settle``.
   * - DR-3
     - At the first plan's PMOS sizes the mirror mismatch gives 5 to 7 mV sigma at VREF, and calibration does not
       trim the mirror.
     - serious
     - P1 to P3 and Pamp at gm/ID of about 8 and about 550 um² each; P3's VDS at 1.62 V is 0.35 to 0.39 V.
     - Rows ``mismatch`` and ``line`` at every corner.
   * - DR-4
     - The loop budget left out VG's gate load (13 pF), so the output pole fell near the unity-gain frequency.
     - serious
     - Budget with gm_P·R1 of about 0.4 and 13 pF on VG; second stage of at least 5 uA.
     - Row ``phase_margin`` at every corner.
   * - DR-5
     - The DAC step is PTAT, so a part calibrated cold and heated drifts by up to 19 mV at VREF. The tc bench holds
       trim 16 and cannot see it.
     - serious
     - The unit current is now flat (see RV-2).
     - Rows ``trim_step_flatness``, ``caldrift_tc`` and ``caldrift_err``.
   * - DR-6
     - The offset gain is R2/R1 + 1/ln 8, not 1 + R2/R1, and the residual of a sample differs from the
       mismatch-free one by up to one LSB.
     - minor
     - Budget recomputed; R1 of at least 200 um² at w of 2 um or more.
     - Row ``mismatch``; the model (listed, not built).
   * - DR-7
     - ±16 LSB of 0.3 mV covers only 3 sigma of a 1.5 mV offset.
     - minor
     - Pair of at least 80 um² per device, LSB about 0.25 mV, so the range is at least 3.5 sigma.
     - Rows ``mismatch`` and ``cal_offset_residual`` (±15.5 LSB).
   * - DR-8
     - A taken at 27 C centres the curvature at 27 C.
     - minor
     - The calculator takes A at 42.5 C.
     - The calculator's tests; rows ``tc`` and ``tc_typ``.
   * - DR-9
     - The comparator's threshold is VDD/2, not the closed-loop VG, an error of up to half an LSB.
     - minor
     - Kept: it is in the mismatch budget and the same in the mismatch-free run.
     - Row ``mismatch``.
   * - DR-10
     - SW_HOLD in series in the loop, if small, puts a pole near the unity-gain frequency at ss_cold.
     - minor
     - VG sits at 0.30 to 0.81 V, so SW_HOLD is two series NMOS, 0.7 to 2.6 kOhm at each corner's VG.
     - Row ``phase_margin`` at ss_cold.
   * - DR-11
     - 40 transients of 180 us for the mismatch set cost 40 to 200 CPU minutes.
     - minor
     - The mismatch transients end at 90 us.
     - CI time, recorded in the README.
   * - R2-1
     - At ss_cold a standard NMOS in SW_TIE hardly conducts, so the inputs keep the uncalibrated difference and
       the SAR returns about 16 whatever the offset. The mismatch bench runs only at 27 C and cannot see it.
     - serious
     - Both transmission gates of ``cal_switch`` use nfet_01v8_lvt.
     - Row ``cal_offset_corners`` (±12 LSB, about ±3 mV, at every corner).
   * - R2-2
     - The DAC has only a PTAT bias, so the LSB grows with temperature. A 2 sigma offset calibrated at -40 C and
       heated to 125 C leaves about 17 mV at VREF, and the tc bench at trim 16 cannot see it.
     - serious
     - As DR-5 and RV-2: a flat reference on its own port of ``cal_dac`` (``vflat``), which loads nothing.
     - Rows ``trim_step_flatness``, ``caldrift_tc`` and ``caldrift_err``.
   * - R2-3
     - The preamplifier settles in about a microsecond, not tens of ns, so two cycles a bit leave memory of the
       previous trial and misread reversals of up to 1.4 LSB.
     - serious
     - The SAR gives each bit four cycles: the trial code, two cycles to settle, and the strobe.
     - Row ``cal_offset_residual`` (±0.5 LSB right after a ±15.5 LSB decision) at tt; row ``cal_offset_corners``.
   * - R2-4
     - No control could carry out the safe close: ``ccoff`` was the only amplifier control and one ``hold`` drove
       both switches. A search ending with the output at VDD drops VG to VDD within 40 ns on close, and so does a
       reset during the search.
     - serious
     - Separate ``tie`` and ``hold`` controls and a ``park`` input that holds the amplifier output at the replica
       of VG. Close asserts park and drops tie, then a cycle later drops ccoff, closes SW_HOLD and releases park on
       one edge. Reset takes every output to its reset value at once, and the reset value of park is asserted.
     - Rows ``cal_close_vref`` and ``cal_close_current`` (+15.5 LSB ends at the top rail) at tt; rows
       ``reset_search_vref_min`` and ``reset_search_residual`` (reset while the second trial holds the output high, at
       0.62 to 0.73 of VDD) at every corner.
   * - RV-1
     - At ff with slow passives, -40 C and 1.98 V the closed loop oscillates from its first closure (VREF 0.94 to
       1.16 V at about 2.2 MHz) and VALID rises with VREF near 1.0 V. The loop bench shows 80 degrees there.
     - serious
     - The start-up's trip reference (a strong-inversion PMOS) exceeded the sensed core current at that corner, so
       the kick and the loop formed a relaxation oscillator. The sense mirror now has 6x gain and doubles once the
       core runs (hysteresis), the kick is weak (W 1 L 20), and the amplifier's bias comes from ``bg_bias``, not VG.
     - Fifth corner ``ff_cold`` in the lock, so every row runs there; the power-up transient (rows
       ``vref_corners``, ``settle``, ``valid_error``) at every corner and at the crossings (``make crossings``).
   * - RV-2
     - The trim step was 0.222, 0.250 and 0.286 mV at -40, 27 and 125 C. A 3 mV offset calibrated at 27 C drifts
       3 to 5 mV at VREF, and 11 mV when calibrated at -40 C. The DAC covered only ±3.1 mV at ss_cold and moved
       VREF with the supply at large codes.
     - serious
     - The unit current is a flat reference (VBE plus the bias cell's PTAT current across a resistor, ``vflat``)
       turned into a current by an OTA and a resistor of the bias cell's type, against a pair whose tail is PTAT.
       Units and their diode share one geometry; the steering switches are cascodes on a fixed rail. The step is
       0.28 to 0.30 mV, flat within ±2.1 %, with a span of ±4.2 mV or more.
     - Rows ``trim_step_flatness`` and ``trim_span`` (trimstep bench), ``caldrift_tc`` and ``caldrift_err``
       (caldrift bench), at every corner.
   * - RV-3
     - park pulled the amplifier output to vss, so VREF was 1.57 to 1.89 V and the supply current 37 to 105 uA
       while rst_n was low, and VREF swung from 1.79 to 1.03 V at close.
     - serious
     - park now connects the output to ``vpark``, four of the core's mirror units as diodes fed by the bias cell, so
       VG sits near its working value in reset. The second stage is cut and d1 is tied to d2 while parked. At close
       the output is parked for one cycle, then Cc, SW_HOLD and park change on one edge.
     - Rows ``reset_hold_vref_max`` and ``reset_hold_current`` (rsthold bench), ``reset_search_vref_min``, at every
       corner.
   * - RV-4
     - At VALID VREF was still 2.3 mV below its final value, recovering from VG = 0 through the filtered Pamp gate.
     - serious
     - The amplifier's bias no longer comes from VG, so there is no slow filter to recover. VALID now rises 34
       cycles after close (RV-12).
     - Row ``valid_error`` at every corner.
   * - RV-5
     - With ±12 steps planted the residual reached 1.04 to 1.24 steps at two crossings. A fixed calibration unit
       corrected the shift between calibration (output near VDD/2) and closed loop (output at VG) only near tt.
     - serious
     - The shift was (VDD/2 - VG) over the amplifier's gain, and the second stage's gain was about 50. Both
       second-stage devices are now cascoded, so the input that moves the output from VG to VDD/2 fell from 90 to
       130 uV to 14 to 34 uV (at most 0.14 LSB). The calibration unit is kept as a half step that turns
       truncation into rounding. The DAC reference no longer follows VREF, which carried the uncorrected offset
       into the search. Each bit now starts with d1 tied to d2 and gets six cycles to settle, because the first
       stage's time constant is about 2 us at ss, -40 C, and a mismatch sample there missed a bit with two.
     - Rows ``cal_offset_residual`` (±0.5 and ±15.5 steps) and ``cal_offset_corners`` (±12) at every corner; the
       crossings.
   * - RV-6
     - Line was run at trim 16 only. At code 31 it was 2.28 mV at ff_hot.
     - moderate
     - Cascoded DAC switches on a fixed rail, and a cascoded bias cell so the unit current does not follow the
       supply.
     - Row ``line_codes`` (codes 0 and 31, -40 and 125 C) at every corner.
   * - RV-7
     - VREF noise was 259 uV rms to 100 kHz and no bench measured it.
     - moderate
     - A 30 pF MIM capacitor on VREF (``bg_filter``), against VREF's 185 kOhm. It takes 15 to 20 us to charge
       at power-up, before the search ends, and the search no longer depends on VREF.
     - Noise bench: spot noise at 1 kHz, 0.1 to 10 Hz and 10 Hz to 1 MHz; stretch row ``noise_wideband``.
   * - RV-8
     - VREF is P3's drain (185 kOhm); 100 nA of DC load moves it by 18.5 mV.
     - moderate
     - Stated at the vref port: VREF drives gates only; a load needs the buffered output of later work.
     - Load bench (``load_100na_mv``, ``rout_kohm``), in the README's port table.
   * - RV-9
     - A clock that stops mid-search leaves the comparator and divider on (46 to 53 uA) with the loop open.
     - minor
     - Stated at the clk port: the clock must run until VALID.
     - README port table.
   * - RV-10
     - rst_n released while VDD still ramps calibrates at 0.9 to 1.0 V and raises VALID there.
     - minor
     - Stated at the rst_n port: rst_n stays low until VDD is within 1.62 to 1.98 V.
     - README port table.
   * - RV-11
     - Eight of ten schematics were typed by Python generators, and none had a single wire.
     - style
     - The generators are gone. Every leaf is an xschem schematic with devices placed as the circuit is drawn,
       wires along the signal path and a size reason beside each device; the .sch files are the source.
     - ``make netlists``.
   * - RV-12
     - With 15.5 steps of offset planted, VREF was 1.3 to 8.7 mV from final when VALID rose, 16 cycles after the
       close (caloffset bench, five corners). The close moves VREF by about ten times the correction, and VREF's
       node settles with 5.7 to 7.4 us. Row ``valid_error`` saw only the offset-free part.
     - serious
     - The wait is 6 cycles instead of 16, because VG settles within 4 us and the search does not read VREF, and
       the run is 36 cycles instead of 16. VALID rises at 97 us.
     - Row ``cal_valid_error`` (±0.5 and ±15.5 steps) at every corner, row ``settle``; the caloffset bench at the
       crossings (``make crossings``).
   * - RV-13
     - At the process skew fs with slow passives, 125 C and 1.62 V, line read 8.64 mV at trim 16 and 21.7 mV at
       code 0, the trim step was flat within 11.5 % with 3.32 mV of span, and calibration left up to 4.96 units
       of residual. b - a moved by 0.8 mV over the supply range.
     - serious
     - The cause was in the DAC, not the pair: the off switch of each bit leaked a fifth of its current, through
       a driver PMOS that leaked at 125 C with its body at VDD. Each driver's pull-up is now two lvt devices in
       series, which leak about a tenth, over an lvt pull-down. The pair is also L 2 now, half the gds (design
       notes, section "Process skews and the supply").
     - The process skews sf and fs at -40 C and 1.62 V, 125 C and 1.62 V, 125 C and 1.98 V with both passives
       in ``make crossings``; the line bench's ``vos_uv`` and ``vos_shift_uv`` at every corner.
   * - RV-14
     - No row held the TC of a calibrated part. Twenty samples at tt calibrated at 27 C gave 21.8 to 44.5 ppm/C.
     - moderate
     - A command bench calibrates each sample with the SAR, holds the code and sweeps temperature, beside the
       mismatch-free part. The datasheet gives the errors of calibrated parts at -40, 27 and 125 C.
     - Row ``tc_calibrated`` (20 samples at tt, at most 40 ppm/C), printed rows ``tc_calibrated_err_m40``,
       ``_27`` and ``_125``.
   * - RV-15
     - A dip to 1.3 V with VALID high made VREF fall by 55 to 66 mV and overshoot by up to 118 mV on the return,
       16 to 24 us to come back within 0.5 %. Nothing stated it.
     - moderate
     - The overshoot comes from the amplifier winding up while the core has no headroom. The cheapest fix found
       (RZ at L 600) costs 2 to 8 dB of rejection at every corner, so it was not taken. The figures are stated,
       and the port table says that VALID does not follow the supply and that a brown-out reset runs calibration
       again.
     - Dip bench, printed rows ``dip_excursion`` and ``dip_recovery`` at 1.5 and 1.3 V; datasheet.
   * - RV-16
     - The datasheet lacked the lowest supply at which VREF holds.
     - minor
     - A DC bench finds it at every corner.
     - Dropout bench, printed row ``dropout_vmin`` and row ``dropout_found`` (a run that finds no knee fails);
       datasheet.
   * - RV-17
     - The residual rows divided by 0.25 mV and called it an LSB, while the trim step is 0.28 to 0.30 mV. Row
       ``cal_close_current`` said "clock stopped" but read the current while the clock ran.
     - minor
     - The rows keep the stricter 0.25 mV unit and name it. The close current is read from 170 to 180 us, 50 us
       after the clock stops.
     - Rows ``cal_offset_residual``, ``cal_offset_corners``, ``reset_search_residual`` and
       ``cal_close_current``.
   * - RV-18
     - The clean-clone CI took 1779 to 1865 s, over the 30-minute aim, and the flat-reference fault alone ran the
       trimstep bench for 12 minutes.
     - minor
     - The trimstep and tccal benches sweep in 15 C steps (flatness within 0.004 %, box TC within 0.16 ppm/C of
       5 C steps). New figures come from short DC and transient benches.
     - CI time in the README.
   * - RV-19
     - The DAC's V-to-I loop had no bench for its stability.
     - minor
     - A loop bench breaks it at the OTA's feedback input with Tian's two injections in the whole closed loop.
     - Row ``viloop_pm`` (at least 45 degrees) at every corner; the viloop bench at the skews.
   * - RV-20
     - VALID rose 86 clock cycles after the clock started, so on a 1.1 us clock ``t_settle_us`` read 105.6 us at
       every corner, against 100 us. A boot clock from an RC oscillator is seldom closer than a few percent.
     - serious
     - The sequence is 80 cycles: trials of 6 cycles (the first stage settles with 0.46 to 0.68 us, so four
       cycles on a 0.9 us clock leave more than five time constants) and a run of 40. On a 0.9 us clock a run of
       36 left 1.046 mV at VALID (ss_hot, +15.5 units) and a run of 38 left 1.034 mV at the crossing ff with slow
       passives, 125 C, 1.98 V. The flow closes timing at 900 ns.
     - Rows ``settle_clock_slow`` (startup at 1.1 us), ``cal_clock_fast`` and ``cal_clock_fast_valid`` (caloffset at
       0.9 us, ±0.5 and ±15.5 units) at every corner and at the crossings; the logic bench's schedule checks.
   * - RV-21
     - A clean-clone CI took 81.5 minutes on a slower host of the same kind, against 26 to 32 minutes here. caldrift
       ran as one serial run of about 10 minutes a corner here (28 on that host).
     - moderate
     - caldrift runs as four pieces side by side (calibration temperature and offset sign, each with its own
       offset-free part) with 15 C sweeps, and the power-up decks print every 250 ns instead of 20 ns, which halves
       their time with the same codes and figures. The run time is measured by ``scripts/ci_time.py`` and budgeted by
       summed and longest run, not by one host's wall clock.
     - The README's CI record: wall time, summed run time and longest run, before and after.
   * - RV-22
     - Twenty calibrated mismatch samples at tt on an unused seed drifted by 2.25 mV rms between -40 and 125 C, one
       over the ``tc_calibrated`` row, and the drift did not follow the error at 27 C.
     - serious
     - The drift bench (``make drift-sensitivity``) moved each device group by the kit's sigma: the pnps give 2.11 of
       2.23 mV, Q1's IS draw most of it, because the kit draws XTI with IS and R2/R1 carries Q1 against Q2 to VREF.
       The mirror is large at 27 C but flat over temperature. The cut is more pnp units (design notes, section
       "Drift of calibrated parts").
     - Row ``drift_calibrated`` (20 samples at tt, at most 3 mV); ``tc_calibrated``.
   * - RV-23
     - The datasheet bounded the calibrated residual by half a step of a silent comparator; on transistors
       ``cal_offset_residual`` reads up to 0.69 × 0.25 mV, about 0.6 of a step.
     - minor
     - The datasheet and README give that figure.
     - Row ``cal_offset_residual``.

The plan for the later work (curvature correction and the 1.0 V output) was reviewed the same way, by reading the
specification and the plan and working cases by hand. None of these blocks is built yet, so each case is covered by
the row that the plan gives it, listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - PR-1
     - The buffer's first stage driving a pfet_01v8 output gate at 0.32 to 0.52 V puts its lvt pair in triode at
       1.62 V.
     - serious
     - lvt PMOS for the output device and the first-stage load, or a folded first stage.
     - ``buf_line`` and ``buf_vout`` at 1.62 V (pending, ``buf_amp``).
   * - PR-2
     - A correction made of two VBEs alone re-centres VREF at VG0, about 1.11 V, below 1.17 V.
     - serious
     - Partial weight that keeps VREF at 1.19 V or more, or a VBE/R current that lifts the level.
     - Row ``vref_floor`` (pending, ``bg_curv``).
   * - PR-3
     - A part re-centred for the correction has about 400 ppm/C with the correction cut.
     - serious
     - No mode that cuts it: the correction is always on.
     - ``tc_curv`` at every corner (pending, ``bg_curv``).
   * - PR-4
     - The correction's own error reaches VREF uncalibrated, about four times, and would take the mismatch row to
       16.4 mV.
     - serious
     - ``bg_curv`` gets at most 0.44 mV sigma input-referred at full weight.
     - Row ``mismatch`` and ``tc_calibrated`` with the correction in (pending, ``bg_curv``).
   * - PR-5
     - Switching P4 with buf_en puts about 40 mV on VG and a 21 mV glitch on VREF with VALID high.
     - serious
     - P4 and the tap stay on, and buf_en gates only the buffer.
     - ``buf_settle`` from buf_en rising (pending, ``buf_amp``).
   * - PR-6
     - A cascode on the main pair does not fit at ss_cold and 1.62 V.
     - moderate
     - A longer pair (done: L 2, section "Process skews and the supply" of the design notes).
     - ``trim_step_flatness``, ``line`` and the skews in ``make crossings``.
   * - PR-7
     - With the buffer on the part draws about 37.8 uA at tt, over the 32 uA row.
     - moderate
     - The supply-current row is taken with the buffer off (the power-up state); the buffer-on figure has its own
       row of 40 uA.
     - ``supply_current_buffered`` (pending, ``buf_amp``).
   * - PR-8
     - An 8 uA buffer releasing 100 uA into 100 pF rises by 0.6 V or more and takes about 10 us to return.
     - moderate
     - The load step is printed and stated; sink and tail are sized for it.
     - Printed load-step row (pending, ``buf_amp``).

The plan for the drift, clock and CI work was reviewed the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - PR-9
     - A drift budget of 1.2 mV sigma for "3 mV in every one of 20 samples" is 2.5 sigma, so a new set of twenty
       passes only about 78 % of the time, and its shares left out the DAC (11.8 x 1.15 mV x 3 % is about 0.4 mV).
     - serious
     - Sigma of the drift at most 0.94 mV (3.2 sigma), with the DAC's share taken from the step's measured flatness.
     - The drift bench's budget (design notes, section "Drift of calibrated parts"); row ``drift_calibrated``.
   * - PR-10
     - P2's current is the PTAT current itself, so its mismatch weighs about 0.9 V, and cutting the mirror's share by
       area needs 85 to 105 pF on VG.
     - serious
     - The mirror's drift is measured before any share is set, and never bought with area.
     - The drift bench: each mirror device drifts by less than 0.06 mV a sigma, so the mirror is not cut.
   * - PR-11
     - A longer or degenerated pfet_01v8 load takes 0.07 to 0.14 V of VSG from a pair that has at most 0.17 V at
       ss_cold and 1.62 V, and more load area slows the first stage that the search uses.
     - moderate
     - An lvt load or more load area, with the search's cycles sized on the first stage's measured time constant.
     - The drift bench gives the load 0.40 mV of drift a sigma, so it is not the first cut; the first stage's time
       constant (0.46 to 0.68 us) sizes the trials.
   * - PR-12
     - A fast-clock row planting only ±12 steps passes with a run that leaves 1.27 mV at VALID for ±15.5 steps.
     - moderate
     - The fast-clock rows plant ±0.5 and ±15.5 steps, both signs.
     - Rows ``cal_clock_fast`` and ``cal_clock_fast_valid``.
   * - PR-13
     - On a busy host splitting a bench shortens only the longest run, and the mismatch-free part cannot be shared
       between runs, so the plan's savings could not halve the summed run time.
     - serious
     - The summed run time with the new rows no higher than before on the same host, savings named by bench, and
       the longest run at most 6 minutes in minutes.
     - The README's CI record and the design notes, section "CI time".
