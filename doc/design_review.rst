Design review
=============

The plan was reviewed before any circuit work, by reading the specification and the plan and working concrete
cases through them. A second review of the plan added cases R2-1 to R2-4. Each row gives the failing case as found,
its severity, what the design does about it, and the run that covers it. Rows and benches named here are those of
``signoff/bandgap.toml``. A run listed as pending in ``signoff/pending`` has not met its row yet.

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
     - The SAR holds the amplifier output low (``park``) before SW_HOLD closes and releases it a cycle later; the
       amplifier has a keep-alive bias that does not come from VG; ``bg_startup`` stays armed whenever the core
       current is low.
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
     - Not built yet. The rule (a temperature-flat input-referred LSB within ±10 %) stands in the DAC's
       description, and the drift case is listed as ``calibration_drift`` in ``signoff/pending``.
     - None yet (listed).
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
     - PMOS switch sized for at most 3 kOhm at ss_cold.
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
     - Not built yet (as DR-5): a flat-current bias that does not load VREF, on its own port of ``cal_dac``.
     - ``calibration_drift`` in ``signoff/pending``.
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
     - Separate ``tie`` and ``hold`` controls and a ``park`` input that holds the amplifier output low. Close
       asserts park, drops tie and ccoff, closes SW_HOLD a cycle later and releases park a cycle after that. Reset
       takes every output to its reset value at once, and the reset value of park is asserted.
     - Rows ``cal_close_vref`` and ``cal_close_current`` (+15.5 LSB ends at the top rail) at tt; rows
       ``reset_search_vref_min`` and ``reset_search_residual`` (reset while the first trial holds the output at
       the top rail) at every corner.
