gatecal-bandgap datasheet
=========================

gatecal-bandgap is a 1.2 V bandgap reference for the ADC and brown-out monitor of a SKY130 microcontroller. It
runs from 1.62 to 1.98 V and from -40 to 125 C. The part gets no tester trim, so at every power-up it measures the
offset of its own error amplifier, nulls it with a 5-bit current DAC found by a SAR search, closes its loop and
raises VALID 79 us after rst_n is released (on a 1 MHz clock).

The core is the three-branch op-amp-loop bandgap. Matched PMOS sources feed Q1, Q2 (eight times Q1's area) through
R1, and Q3 through R2, so that

   VREF = VBE3 + (R2/R1) · VT · ln 8,  with R2/R1 = 39/4.

An input offset Vos of the amplifier reaches VREF multiplied by R2/R1 + 1/ln 8, about 10.2, so 1 mV of offset
would move VREF by 10 mV. A trim step is about 0.29 mV at the input (3 mV at VREF), and calibration leaves up to
0.69 × 0.25 mV at the input (about 0.6 of a step, ``cal_offset_residual``) with a silent comparator, plus what its
noise adds (see the calibration records below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vref
     - output
     - the reference, for gate loads only (see "VREF's load" below)
   * - clk
     - input
     - calibration clock, 0.9 to 1.1 MHz, needed until VALID is high
   * - rst_n
     - input
     - low holds the part in reset; its release starts a calibration
   * - valid
     - output
     - high once the loop is closed and VREF has settled. It does not follow the supply (see "Supply dips and
       brown-out" below)
   * - trim[4:0]
     - output
     - the code that calibration found (16 is no correction)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
   * - Supply, VDD
     - 1.62 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 125 C
   * - Clock frequency during calibration (the sequence is counted in cycles, so VALID follows the clock)
     - 0.9 MHz
     - 1.1 MHz
   * - External capacitance on vref
     -
     - 2 pF
   * - DC load on vref
     -
     - gate leakage only

Characteristics
---------------

The table is generated from the sign-off run of this tree (``signoff run signoff/bandgap.toml``) at the
five corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, slow passives), ss_hot (1.62 V, 125 C, slow passives), ff_hot (1.98 V, 125 C, fast
passives) and ff_cold (1.98 V, -40 C, slow passives). Min and max are taken over every corner, and over every
temperature, code and sample that a row runs. In that run the three drawn core leaves (``bg_qarray``,
``bg_rarray`` and ``amp_pair``) are simulated from their extracted layouts and every other block from its
schematic, which signoff reports as "schematic" because not every block is drawn. The model row compares the
real-number model with that same netlist.

.. include:: characteristics.rst

The calibration logic is judged in the same run. ``cal_sar`` passes its self-checking bench around the model and
its reset test in Icarus, and the stock OpenROAD flow routes it on sky130_fd_sc_hd.

.. list-table::
   :header-rows: 1

   * - Logic and flow
     - Result
     - Limit
   * - SAR bench failures (codes across and beyond the range, phase order, VALID timing, reset in the search,
       a stopped clock)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Setup slack, slow library (ss, -40 C, 1.60 V), 5 % derate
     - 246.6 ns
     - ≥ 0
   * - Hold slack, fast library (ff, -40 C, 1.95 V), 5 % derate
     - 0.19 ns
     - ≥ 0

The flow's corners are the nearest sky130_fd_sc_hd libraries that the PDK provides, since it has none at 125 C or
at 1.62 and 1.98 V.

Curves
------

VREF over temperature at trim code 16 (``tc`` bench, the five corners, extracted core):

.. image:: vref_temp.png

Calibrated and uncalibrated error under mismatch (``mc`` bench, 20 fixed-seed samples at tt):

.. image:: mismatch.png

Calibrated parts over temperature (``tccal`` bench, the same 20 samples at tt, each calibrated by the SAR at 27 C
with its code held, against the mismatch-free part):

.. image:: calibrated_parts.png

Loop gain and phase with 2 pF on VREF (``loop`` bench, Tian's two injections at the amplifier output):

.. image:: loop_gain.png

Supply rejection (``psrr`` bench) and output noise density (``noise`` bench, ``.noise`` in closed loop):

.. image:: psrr.png

.. image:: noise.png

The drawn core (``bg_rarray``, ``bg_qarray`` and ``amp_pair``, from ``layout/core.tcl``):

.. image:: core_layout.png

Power-up
--------

The power-up below is the ``startup`` bench at tt: a 10 us supply ramp, rst_n released at 12 us and the SAR acting
in Icarus through d_cosim. VALID rises at 91 us, 80 cycles after the release (98.9 us on a clock 10 % slow,
83.8 us on one 10 % fast). The close moves VREF by about ten times the offset
it corrects, and VREF's node settles with a time constant of 5.7 us at tt (7.4 us at slow, hot), so the run phase
is long enough for a full-scale correction to come within 1 mV of final before VALID.

.. image:: powerup_tt.png

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock cycles
     - What happens
   * - reset
     - while rst_n is low
     - the amplifier output, and VG through the hold switch, sit at a replica of the working VG, so VREF stays
       near its final value
   * - wait
     - 6
     - park is released after two cycles and VG settles at trim 16
   * - hold
     - 2
     - the PMOS gates are held, both amplifier inputs are tied to Q1's emitter, the Miller capacitor goes out and
       the comparator and its mid-supply divider go on
   * - search
     - 30
     - five trials of six cycles, MSB first; a high comparator keeps the bit
   * - close
     - 2
     - the amplifier output is parked at the replica of VG for a cycle, then the loop closes with the output
       where VG already is
   * - run
     - 40, then for good
     - VREF settles on its filter capacitor, then VALID rises; the comparator and divider are off and the code is
       held

Application notes
-----------------

rst_n must come from the power-on reset and stay low until VDD is within 1.62 to 1.98 V. A release during the supply
ramp calibrates at the wrong supply. While rst_n is low the
reference stays near its value (``reset_hold_vref_max``), so a brown-out monitor fed by VREF does not trip on it.

clk must run until VALID is high, and may stop after that. A clock that stops during the search leaves the
comparator and divider on, with the loop open. The design review's runs gave 46 to 53 uA in that state.

VREF is the drain of a PMOS source, so it is a high-impedance node (``output_resistance`` above, 185 kOhm at tt). It
is meant for gates, such as an ADC's reference buffer or a comparator. A DC load of 100 nA moves it by 17 to 22 mV
(``load_shift``). A buffered 1.0 V output for resistive loads is planned as a later mode.

A 30 pF MIM capacitor on VREF, inside the part, sets the noise bandwidth together with the output resistance. Up
to 2 pF more may be added outside; the loop's phase margin is checked with that load.

The trim code is read out for test and for the monitor's own use. A code of 0 or 31 means the offset reached the
end of the DAC range (±3.9 mV at the input), and the residual is then larger than that figure.

Supply dips and brown-out
-------------------------

VALID reports the calibration, not the supply. Once it is high it stays high through a supply dip, while VREF
moves as below (``dip`` bench, 1 us edges through 1 ohm, 10 us at the low level, five corners).

.. list-table::
   :header-rows: 1

   * - Dip
     - Largest VREF excursion
     - Back within 0.5 % after the supply returns
   * - to 1.5 V
     - 1.5 to 9.2 mV
     - 0 to 0.3 us
   * - to 1.3 V
     - falls by 55 to 95 mV, then overshoots by 13 to 124 mV (234 mV at ff_hot, from 1.98 V)
     - 6.9 to 24.1 us

Below about 1.35 V the core has no headroom, and the amplifier winds up against its rail, so VREF overshoots when
the supply comes back. VREF stays within 0.5 % of its 1.62 V value down to 1.343 to 1.368 V (``dropout`` bench, DC
at trim 16). A brown-out monitor fed by VREF should therefore assert rst_n when the supply falls below about 1.4 V.
Its release runs the calibration again, and VALID rises 79 us later on a 1 MHz clock.

Calibration records from the model
----------------------------------

Calibration over the whole offset range takes too long on transistors, so these records run the SAR's RTL around
the real-number model in Icarus (``make model-records``). The model's parameters come from its block runs at tt,
and its comparator has Gaussian decision noise of 32 uV rms (0.11 steps), which is an estimate from ``.noise`` of
the amplifier and the comparator's preamplifier as they stand in the search, because ngspice's devices are silent
in a transient. An ideal part is the same model with the amplifier's own offset cancelled and the trim at 16.

.. image:: model_calibration.png

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - Planted offsets from -7.0 to +7.0 mV in quarter steps (1.5 times the DAC range, both signs), at 27 C
     - within 1.96 mV of the ideal part wherever the code is between 1 and 30; beyond about ±4.5 mV the code
       stays at 0 or 31 and the error grows by 10.2 mV per mV of offset
   * - Offsets of ±3, ±6, ±12 and ±15 steps calibrated at -40, 27 and 125 C, code held, swept from -40 to 125 C
     - box TC 21.6 to 23.2 ppm/C, and VREF less the offset-free part's spreads by at most 0.37 mV over
       temperature (the trim step's own coefficient of -50 ppm/K times the correction)
   * - 500 Gaussian offsets, sigma 1.15 mV, at 27 C
     - error from the ideal part: mean -0.03 mV, sigma 0.94 mV, worst 2.41 mV; no part at code 0 or 31

The decision noise widens the residual beyond the half step (1.49 mV at VREF) that a silent comparator would
leave in the model.

Limits not met
--------------

Supply rejection at 10 kHz, a stretch row of 55 dB, reads 51.1 dB at ss_cold and 54.9 dB at ff_cold (it is met
at tt, ss_hot and ff_hot). At ss_cold it is 59.5 dB at low frequency and falls from about 5 kHz, where the loop gain
of about 30 no longer corrects the amplifier output's own error in following VDD. A longer input pair, a smaller
zero resistor and their combinations were tried, and each one that met 55 dB cost the phase margin or the trim
step's flatness. The design notes (section "Supply rejection") give the figures of each attempt.

A calibrated part's drift over temperature, its error against the mismatch-free part at -40, 27 and 125 C from
largest to smallest, is held to 3 mV by a row of the project's own. It reads 0.16 to 4.73 mV over the 20 samples
of the ``tccal`` bench, and three samples are over. Most of it is the pnps' own mismatch, since the PDK draws each
pnp's XTI with its saturation current. Eight times the pnp units gave 2.50 mV at most on the schematic but moved
the line at code 31 and 125 C over its 3 mV, so it is not in this design.

Every other limit of the specification is met at the five corners and at the crossings that the design notes
list, the process skews sf and fs among them.
