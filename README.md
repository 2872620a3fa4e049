# gatecal-bandgap

A calibrated 1.2 V bandgap reference for the ADC and brown-out monitor of a SKY130 microcontroller. It runs from
1.62 to 1.98 V and from -40 to 125 C. The part gets no tester trim, so at every power-up the reference nulls the
offset of its own error amplifier with a 5-bit SAR search, then closes its loop and raises VALID.

The core is the three-branch op-amp-loop bandgap: matched PMOS sources feed Q1, Q2 (8 times Q1's area) through R1,
and Q3 through R2, so VREF = VBE3 + (R2/R1)·ln 8·VT. During calibration the loop is opened with VG held on the PMOS
gates, both amplifier inputs are tied to Q1's emitter, the Miller capacitor is switched out, and a StrongARM
comparator reads the amplifier output against VDD/2 while the SAR sets a current DAC in the first stage.

Everything that must not depend on VG comes from `bg_bias`, a weak-inversion delta-VGS cell: the amplifier's bias,
the park replica of VG that holds the loop during reset and at close, and the flat voltage from which the DAC makes
its unit current. The trim step is therefore the same from -40 to 125 C, and a part calibrated cold keeps its offset
nulled when hot.

![Power-up at tt: VREF, VALID and the trim code](doc/powerup_tt.png)

## Block diagram

```
 VDD ──┬──────────┬───────────────────────────────┬──────────────────────┐
   [bg_startup]  [bg_mirror: P1  P2  P3  Psense]   [cal_comp + cal_div, off after calibration]
       │ pulls VG  │ VG (12.5 pF of gates holds it)                    ▲ cmp
       └──────────►│    a│      b│      vref──R2──Q3   30 pF [bg_filter]
                   │     Q1     R1──Q2 (x8)                           │
                   │     │       │                                    │ amp_out against VDD/2
      ┌─SW_HOLD────┴── amp_out   │    + input = b, - input = a        │
   [bg_amp: amp_pair + amp_stage, Cc switched out in calibration] ◄─ SW_SEL / SW_TIE
       ▲ trim[4:0], cal     ▲ iamp, vpark          ▲ ccoff, park       ▲ comp_en, comp_clk
   [cal_dac] ◄── vflat ── [bg_bias: delta-VGS cell, park replica, flat reference]
       ▲
   [cal_sar.sv, through sky130_fd_sc_hd__buf_2 cells] ◄── CLK 1 MHz, RST_N
       └──► VALID
```

| block | file | contents |
|---|---|---|
| `bg_qarray` | `xschem/bg_qarray.sch`, `layout/core.tcl` | pnp_05v5_W3p40L3p40: Q1, Q3 at the centre, Q2's eight units around them, a ring of 20 dummies; drawn |
| `bg_rarray` | `xschem/bg_rarray.sch`, `layout/core.tcl` | res_high_po units W 2 L 27: R1 of 4 units spread through R2's 39, 2 dummies at each end; drawn |
| `bg_mirror` | `xschem/bg_mirror.sch` | P1, P2, P3 of 4 x pfet W 7.5 L 18.5 each; drain resistors on P1 and P2; Psense, an eighth of a branch |
| `bg_filter` | `xschem/bg_filter.sch` | a 30 pF MIM capacitor on VREF |
| `bg_startup` | `xschem/bg_startup.sch` | pulls VG down while the sensed core current is below 4 to 15 % of its running value (by corner), with hysteresis |
| `bg_bias` | `xschem/bg_bias.sch` | cascoded delta-VGS cell (n·VT·ln 8 across Rp), the park replica `vpark` (four mirror units as diodes), the flat reference `vflat` (VBE plus the cell's PTAT current across Rfl) |
| `amp_pair` | `xschem/amp_pair.sch`, `layout/core.tcl` | nfet_01v8_lvt pair at L 2, 160 um² a side in two halves, common centroid with dummies; drawn |
| `amp_stage` | `xschem/amp_stage.sch` | mirror load, tail, cascoded second stage, switched Miller Cc and Rz, park to `vpark`, d1 tied to d2 in park and at each trial (eq), output divider during the search |
| `cal_dac` | `xschem/cal_dac.sch` | OTA forcing `vflat` across RX, 64-unit diode, 5-bit binary unit DAC into the first stage (about 0.29 mV a code), cascode switches driven from the icas rail, a half step during the search |
| `cal_comp` | `xschem/cal_comp.sch` | preamplifier, StrongARM latch and set-reset latch, power-gated |
| `cal_div` | `xschem/cal_div.sch` | res_high_po divider to VDD/2, switched off |
| `cal_switch` | `xschem/cal_switch.sch` | SW_SEL and SW_TIE (lvt transmission gates), SW_HOLD (series NMOS) |
| `bg_core`, `bg_amp` | `spice/` | the levels above the leaves |
| `bandgap_analog` | `spice/bandgap_analog.spice` | every analog block and the kit buffers on the control lines |
| `bandgap_top` | `spice/bandgap_top.spice` | `bandgap_analog` with the SAR (d_cosim in simulation) |
| `cal_sar` | `rtl/cal_sar.sv` | the SAR state machine: wait, hold, search, close, run |

Every leaf is an xschem schematic with its devices placed as the circuit is drawn, joined by wires, and the reason
for each size beside the device. The .sch files are the source; `make netlists` writes build/xschem/CELL.spice.

### Ports of `bandgap_top`

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | output | the reference; it drives gates only. Its output resistance is 168 to 215 kOhm (100 nA of DC load moves it by 17 to 22 mV), and a 30 pF filter capacitor sits inside. Up to 2 pF of external load |
| clk | input | 1 MHz, and calibration holds on a clock 10 % fast or slow (0.9 to 1.1 us). It must run until VALID is high and may stop after that. A clock that stops during the search leaves the comparator and divider on (about 50 uA) with the loop open |
| rst_n | input | low parks the amplifier output at the replica of VG and restarts calibration on release. It must stay low until VDD is within 1.62 to 1.98 V (a power-on reset's release); released during the ramp, the part calibrates at the wrong supply |
| valid | output | high 40 cycles after the loop is closed. It does not follow the supply: a dip to 1.3 V leaves it high while VREF falls and overshoots (see "Supply dips" below), so the brown-out monitor should assert rst_n, which runs calibration again |
| trim[4:0] | output | the code that calibration found (16 is no correction) |

### Calibration sequence

| phase | cycles | what happens |
|---|---|---|
| reset | while rst_n is low | park holds the amplifier output, and through SW_HOLD VG, at `vpark`; the second stage is cut and d1 is tied to d2 |
| wait | 6 | park released after 2 cycles; the loop settles at trim 16 (VG needs about 4 us) |
| hold | 2 | SW_HOLD opens, then SW_TIE ties the + input to a, Cc goes out, the comparator and divider go on |
| search | 30 | 6 cycles a bit, MSB first: trial code with d1 tied to d2 (eq), four cycles of settling, strobe; a high comparator keeps the bit |
| close | 2 | park on with SW_TIE and the comparator released; a cycle later Cc, SW_HOLD and park change on one edge |
| run | 40 | VALID rises at the end, once VREF's own node has settled; the code is held in flops |

VALID rises 80 cycles after rst_n is released. With the release at 12 us on a 1 MHz clock that is 91 us, on a clock
10 % slow (1.1 us) 98.9 us and on one 10 % fast (0.9 us) 83.8 us. The wait is short because VG settles within 4 us
of the park's release and the search does not depend on VREF, which is still charging the filter capacitor then.
Each trial needs little time, since the first stage's output d1 settles with a time constant of 0.46 to 0.68 us
over the corners. The run is long because the close moves VREF by about ten times the correction (34 to 43 mV for
15.5 steps at tt and ss_hot), and VREF's node settles with a time constant of 5.7 us at tt and 7.4 us at ss_hot
(design notes, sections "Settling at VALID" and "A shorter sequence for a clock 10 % off").

These rows hold the sequence to its clock:

| row | clock period | what it holds |
|---|---|---|
| `cal_valid_error` | 1 us | VREF at VALID within 1 mV of final, with ±0.5 and ±15.5 units of offset planted |
| `cal_clock_fast`, `cal_clock_fast_valid` | 0.9 us | the residual and VREF at VALID, with the same offsets |
| `settle_clock_slow` | 1.1 us | VALID and VREF settled before 100 us |

## Results

The figures below come from `signoff run signoff/bandgap.toml` on this tree, the run that `.ci/run` makes, with
the three drawn core leaves (`bg_qarray`, `bg_rarray`, `amp_pair`) simulated from their extracted layouts (Magic,
capacitance only) and every other block from its schematic. The nets between blocks, which no layout draws yet,
keep their estimated wire loads in `bandgap_analog`. Signoff reports the figures as "on the schematic" because not
every block is drawn. The model's figure compares the model with that same netlist. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_hot (1.98 V, 125 C) and ff_cold (ff with slow passives, 1.98
V, -40 C).

| row | limit | result | worst corner | status |
|---|---|---|---|---|
| VREF at 27 C, typical (startup) | 1.17 to 1.27 V | 1.2406 V | tt | met |
| VREF at every corner (startup) | 1.17 to 1.27 V | 1.2328 to 1.2406 V | ff_cold | met |
| box TC, -40 to 125 C, trim 16 (tc) | ≤ 80 ppm/C | 21.8 to 23.0 ppm/C | ff_cold | met |
| TC at typical, stretch (tc) | ≤ 40 ppm/C | 22.1 ppm/C | tt | met |
| mismatch, 20 seeds, after calibration (mc) | ≤ 12 mV | 0.63 to 5.54 mV | tt sample 11 | met |
| mismatch before calibration, printed beside (mc) | none | -12.5 to +14.9 mV | tt | printed |
| line, 1.62 to 1.98 V at -40 and 125 C (line) | ≤ 3 mV | 0.05 to 0.50 mV | ss, -40 C | met |
| loop phase margin, 2 pF on VREF (loop) | ≥ 50° | 62.8 to 87.1° | ff_hot | met |
| settling from a 10 us ramp (startup) | ≤ 100 us | 91.0 us | every corner | met |
| supply current, clock stopped (startup) | ≤ 32 uA | 23.9 uA | tt | met |
| PSRR at 10 kHz, stretch (psrr) | ≥ 55 dB | 51.1 to 59.3 dB | ss_cold | **unmet** at ss_cold (51.1 dB) and ff_cold (54.9 dB) |
| model against transistors, -40 to 125 C, codes 4, 16, 28 (model) | ≤ 2 mV | 0.73 mV | tt | met |
| SAR bench failures (logic) | 0 | 0 | | met |
| unknown outputs after reset (logic) | 0 | 0 | | met |
| routing violations (flow) | 0 | 0 | | met |
| setup slack, slow library, 5 % derate (flow) | ≥ 0 ns | 246.56 ns | | met |
| hold slack, fast library, 5 % derate (flow) | ≥ 0 ns | 0.183 ns | | met |

The planted faults (`signoff run` faults check) are a DAC flat-reference resistor typed a tenth of its length
(`trim_step_flatness`), a VREF mirror branch one unit short (`tc`, which moves the model's mirror ratio) and the SAR
keeping its bit on the wrong comparator sense (`logic_bench`). The sign-off run of this
tree caught all three: `trim_step_flatness` read 16.4 to 17.6 %, `tc` 410 to 419 ppm/C and `logic_bench` 14075
failures.

Rows of our own, for the design review's findings (every corner unless stated). Planted offsets and residuals are
in units of 0.25 mV at the amplifier's input, a little under the trim step of 0.28 to 0.30 mV.

| row (bench) | limit | result | worst corner |
|---|---|---|---|
| `cal_offset_residual` (caloffset, -15.5, -0.5, +0.5, +15.5 units planted) | ≤ 1 × 0.25 mV | 0.03 to 0.69 × 0.25 mV | ss_cold, -15.5 |
| `cal_offset_corners` (caloffset, ±12 units, 3 mV) | ≤ 1 × 0.25 mV | 0.07 to 0.41 × 0.25 mV | ss_cold |
| `cal_valid_error` (caloffset, VREF at VALID against final, same offsets as `cal_offset_residual`) | ≤ 1 mV | 0.001 to 0.36 mV | ss_hot, +15.5 |
| `cal_clock_fast` (caloffset on a 0.9 us clock, same offsets) | ≤ 1 × 0.25 mV | 0.03 to 0.69 × 0.25 mV | ss_cold, -15.5 |
| `cal_clock_fast_valid` (caloffset on a 0.9 us clock, VREF at VALID against final) | ≤ 1 mV | 0.002 to 0.64 mV | ss_hot, +15.5 |
| `settle_clock_slow` (startup on a 1.1 us clock) | ≤ 100 us | 98.9 us | every corner |
| `cal_close_vref` (caloffset) | 1.17 to 1.27 V | 1.2330 to 1.2403 V | |
| `cal_close_current` (caloffset, 50 us after the clock stops) | ≥ 5 uA | 17.4 to 33.9 uA | ss_cold |
| `reset_search_vref_min` (rstsearch) | ≥ 0.8 V | 0.973 to 1.186 V | ss_cold |
| `reset_search_residual` (rstsearch) | ≤ 1 × 0.25 mV | 0.07 to 0.37 × 0.25 mV | ss_cold |
| `reset_hold_vref_max` (rsthold, 20 us of held reset after VALID) | ≤ 1.30 V | 1.247 to 1.257 V | tt |
| `reset_hold_current` (rsthold) | ≤ 32 uA | 12.6 to 27.8 uA | ff_hot |
| `valid_error` (startup, VREF at VALID against final) | ≤ 1 mV | 0.001 to 0.034 mV | ff_cold |
| `line_codes` (line at codes 0 and 31, -40 and 125 C) | ≤ 3 mV | 0.13 to 1.43 mV | ss, -40 C, code 31 |
| `trim_step_flatness` (trimstep, -40 to 125 C in 15 C steps) | ≤ 4 % | 0.63 to 1.49 % | ss |
| `trim_span` (trimstep, smaller side about code 16) | ≥ 3.9 mV | 4.26 to 4.55 mV | ff_cold |
| `caldrift_tc` (caldrift, ±12 steps, calibrated at -40 or 125 C, held) | ≤ 80 ppm/C | 19.5 to 26.2 ppm/C | ss_hot |
| `caldrift_err` (caldrift, against the offset-free part) | ≤ 3 mV | 0.40 to 0.99 mV | ss_cold |
| `viloop_pm` (viloop, the DAC's V-to-I loop broken at the OTA's feedback input) | ≥ 45° | 73.6 to 80.3° | ff_hot |
| `tc_calibrated` (tccal, 20 samples at tt, each calibrated at 27 C and held) | ≤ 40 ppm/C | 20.7 to 35.2 ppm/C | sample 12 |
| `drift_calibrated` (tccal, largest less smallest of the three errors below) | ≤ 3 mV | 0.16 to 4.73 mV | sample 12, **unmet** (three samples over 3 mV, pending) |
| `tc_calibrated_err_m40`, `_27`, `_125`, printed (tccal, against the mismatch-free part) | none | -5.20 to +6.02, -5.20 to +5.55, -8.21 to +5.15 mV | |
| `dip_excursion`, printed (dip, 10 us to 1.5 V and to 1.3 V with VALID high) | none | 1.5 to 9.2 mV at 1.5 V, 55 to 234 mV at 1.3 V | ff_hot, 1.3 V |
| `dip_recovery`, printed (dip, back within 0.5 % after the supply returns) | none | 0 to 0.3 us at 1.5 V, 6.9 to 24.1 us at 1.3 V | ss_hot, 1.3 V |
| `dropout_vmin`, printed (dropout, VREF within 0.5 % of its 1.62 V value) | none | 1.343 to 1.368 V | ss_cold |
| `dropout_found` (dropout, the knee found inside the sweep) | 1.0 to 1.62 V | 1.343 to 1.368 V | |
| `noise_wideband`, stretch (noise, 10 Hz to 1 MHz) | ≤ 200 uV rms | 151 to 191 uV rms | ff_hot |

The noise bench also prints 1.23 to 1.54 uV/√Hz at 1 kHz and 70 to 99 uV rms from 0.1 to 10 Hz, all from `.noise`
in closed loop. The trim step is 0.29 mV at tt (0.28 to 0.30 mV over the corners), so 15.5 steps cover ±3.9 mV with
the amplifier's own offset (within ±0.3 mV) to spare. The line bench also prints the amplifier's offset in closed
loop (`vos_uv`, b - a at trim 16): 177 to 284 uV at -40 C and -204 to -47 uV at 125 C over the five corners, so the
trim range stays centred. The datasheet (`doc/datasheet.rst`) gives the same figures as min, typical and max with
the load and noise figures beside them.

### Supply dips, dropout and calibrated parts

VALID does not follow the supply. A dip to 1.5 V for 10 us moves VREF by less than 10 mV and it is back within 0.5
% within 0.4 us. A dip to 1.3 V takes the core out of headroom, and VREF falls by 55 to 95 mV and, when the supply returns,
overshoots by up to 124 mV (234 mV at ff_hot, where the dip starts from 1.98 V) before it settles within 0.5 % in 7
to 24 us, while VALID stays high. The brown-out monitor should therefore assert rst_n on such a dip, which runs the
calibration again. The overshoot comes from the amplifier winding up while the core has no headroom (design notes,
section "Supply dip with VALID high"). VREF holds within 0.5 % of its 1.62 V value down to 1.343 to 1.368 V.

Each mismatch sample that the SAR calibrates at 27 C and holds keeps a box TC of 20.7 to 35.2 ppm/C (22.1 for the
mismatch-free part). Calibration nulls only the amplifier's offset, so the mirror, resistor and pnp mismatch stay:
a calibrated part sits -5.2 to +5.5 mV from the mismatch-free part at 27 C and -8.2 to +5.1 mV at 125 C. Most of
the drift over temperature comes from the pnps, because the kit draws each pnp's XTI with its IS and R2/R1
carries Q1's tilt to VREF (design notes, section "Drift of calibrated parts"). Between -40 and 125 C a calibrated
part's error against the mismatch-free part moves by 0.16 to 4.73 mV, and three of the twenty samples move by more
than the 3 mV of row `drift_calibrated`, which is therefore unmet. Eight times the pnp units brought every sample
within 2.50 mV on the schematic, but broke the line at code 31 and 125 C, so that cut is not in the design yet. A
fourth attempt, with the mirror's drain resistors scaled with R2 (branch `drift-cut`), met the row at 0.15 to 2.03
mV but is not in either: its CI read trim_span from temperature points that are no solution, and VREF at VALID on
a 0.9 us clock missed 1 mV with slow passives at 125 C (design notes, section "Drift of calibrated parts").

Whatever is not met or not built is listed in `signoff/pending`, which CI prints first. It holds the stretch row
`psrr` at ss_cold and ff_cold, with its best figure and the repairs that were tried (design notes, section "Supply
rejection"), the row `drift_calibrated` with its three recorded attempts, and the blocks of the later work that
are not built yet (`bg_curv`, `bg_tap`, `buf_amp`). A stretch row gates nothing and signoff prints the unbuilt
blocks' keys without judging them, but `drift_calibrated` is a row that fails, so the sign-off run of this tree ends
in SIGNOFF OPEN for `signoff/bandgap.toml` (every other row met) and in SIGNOFF PASS for
`signoff/core_layout.toml`. The design is not signed off until that row is met.

### The drawn core

`layout/core.tcl` draws the three matched leaves in Magic; `make layout` writes build/layout/CELL.gds.
`signoff run signoff/core_layout.toml` checks them alone: zero DRC errors (KLayout and Magic), an LVS match, and one
row on each block, with a planted layout fault that the pnp row catches.

![The drawn core: bg_rarray, bg_qarray and amp_pair](doc/core_layout.png)

| row (bench) | limit | result |
|---|---|---|
| `qarray_dvbe` (Q2's eight against Q1 at equal PTAT currents, against VT ln 8) | ≤ 3 % | 1.16 to 1.69 % over the corners |
| `rarray_ratio` (R2/R1 against 39/4, no mismatch) | ≤ 0.05 % | below 1e-9 % |
| `pair_offset` (20 mismatch samples at tt, the pair at L 2) | ≤ 3 mV | 0.08 to 1.38 mV |

### Physical flow

`make flow` runs the stock OpenROAD-flow-scripts (`/opt/orfs/flow`) on `cal_sar` for sky130hd, from Yosys
synthesis to the routed GDS. Its two corners are the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
sky130_fd_sc_hd libraries, and `flow/cal_sar.sdc` sets the clock at 900 ns (1 MHz, 10 % fast), the I/O budgets
and a 5% derate, early and late. Everything the flow writes goes to build/flow, with the layout in
build/flow/results/sky130hd/cal_sar/base/6_final.gds. `flow/run_flow.py` takes the DRC count after detailed
routing from the flow's metrics and the worst slack at each corner from the flow's own final timing, and prints
the figures that the `flow` bench judges.

| row | limit | result | worst corner |
|---|---|---|---|
| `flow_violations` | 0 | 0 | |
| `flow_setup` | ≥ 0 ns | 246.61 ns (248.31 ns at fast) | slow |
| `flow_hold` | ≥ 0 ns | 0.187 ns (0.820 ns at slow) | fast |

These come from the flow bench of the clean-clone CI run of this tree; the flow alone takes about 100 s on one core.
The setup figure is the output budget of `park`, which must settle within the first 250 ns of its cycle. The next
path in the flow's final report, the recovery of rst_n at the flops, has 798.7 ns with the clock at 900 ns
(`flow/run_flow.py` on this tree, which gives 246.53 ns of setup and 0.184 ns of hold slack).

### Logic bench

The SAR is checked in Icarus around the real-number model before it goes into the analog benches.
`tb/cal_sar_tb.sv` runs cal_sar against `bandgap_model` with a 1 MHz clock and counts every failed check, and
`tb/cal_sar_reset_tb.sv` looks for x or z on any output. `benches/logic.py` compiles and runs both, and is signoff's
`logic` bench for the rows `logic_bench` and `logic_reset`. `make logic-bench` runs it alone in about a second.

The bench gives the model an LSB of 2^-12 V (0.244 mV), so that an offset on a half-step boundary is an exact tie in
the model's comparison. A tie is not kept, so the search returns the largest code below vos/LSB + 16.5, clamped to 0
and 31. An offset of exactly -0.5 LSB gives code 15, for example, and a 64th of a step more gives 16.

| check | cases |
|---|---|
| code | 66 offsets from -24.3 to +24.1 LSB in uneven steps, each of the 33 half-step boundaries and a 64th of a step to either side, and each sign right after a full-scale code of the other |
| schedule | every output at every rising edge after the release, against the RTL's phase lengths: hold at edge 6, tie, Cc out and the comparator at 7, five trials of 6 cycles from edge 8 (eq on the first cycle, the strobe on the last), park at 38, the close at 40 and VALID at 80 |
| order | tie, comp_en and cc_off only with hold, strobes only while tied and enabled and never with eq, VALID only in closed loop (at every change of an output). A cycle of park before hold falls, park and cc_off falling with hold, tie and comp_en low a cycle before it, and trim steady from the close onward |
| VREF | after VALID, within half a step of the model's closed-loop VREF at the code found, and of the offset-free VREF for offsets inside the range |
| reset | rst_n asserted 300 ns after a strobe edge, an eq edge, an edge of the close and edge 77, and once with the clock stopped in the search. Every output is at its reset value 1 ps later and while rst_n is held, and a whole calibration follows |
| stopped clock | stopped for 19 to 50 us in the wait, the search, the close and before VALID. The outputs stay put, and the code and VALID come right with the edges counted across the stop |
| unknown outputs | from time zero under reset, after each release until the first strobe, and under rst_n asserted mid-search with the clock running and stopped, with cmp at x and then z |

With the 80-cycle sequence `make logic-bench` gives failures = 0 over 188 calibrations (57414 checks, five
calibrations cut short by rst_n) and unknown_outputs = 0 over 1464 samples of the 13 output bits. The planted fault
`tests/faults/logic_kept_bit_inverted.patch` keeps the bit under trial on a low comparator. The clean-clone CI's
faults check patches a copy with it and counts the bench's failures (figure in the faults paragraph above).

### The real-number model

`model/bandgap_model.sv` gives VREF(T, VDD, trim) in closed form, term by term:

```
VREF = VBE3(T) + M (R2/R1) VT ln N - (M R2/R1 + NF / ln N) (vos + Vos_amp(T) - (trim - 16) LSB(T)) + S_line (VDD - VDD0)
VBE3(T) = VG0 - (VG0 - VBE0) T/T0 - (ETA - 1) VT ln(T/T0) + NF VT ln(I3 / I_pnp)
```

M is P3's current over P2's, and the last term of VBE3 moves Q3 from the pnp run's bias (VT ln 8 / R1 at 27 C) to the
current that it carries in the loop. While hold is high, VREF keeps its value. Once the loop closes, VREF settles
towards the closed-form value with the time constant TAU of its own node. At a strobe of comp_clk with tie and
comp_en high, cmp is the sign of the remaining offset plus half a step plus Gaussian noise of CMP_NOISE rms, so an
offset vos at the + input gives the code clamp(floor(vos / LSB + 16.5), 0, 31).

The `model` bench (`benches/model.py`, `make model CORNER=tt`) simulates the blocks at the run's corner, fits the
parameters, runs the model in Icarus from -40 to 125 C in 15 C steps, and runs the closed loop (every block as
transistors, the core leaves extracted) over the same sweep at codes 4, 16 and 28. It prints the largest
|VREF(model) - VREF(transistors)| as `err_mv`, and every parameter beside it. No parameter comes from the
closed-loop sweep.

| parameter | block run | tt |
|---|---|---|
| VG0, VBE0, ETA | pnp array, Q3 at VT ln 8 / R1 from -40 to 125 C | 1.1107 V, 0.7078 V, 5.56 |
| NF | the same array at 1.1 times the current | 1.019 |
| R2/R1, R1's TC | resistor array at a PTAT current | 9.75, 490 ppm/K |
| ln N | pnp array, (VBE1 - VBE2) / VT at the core current | 2.107 |
| M | mirror with its drains at the core's voltages | 1.000 |
| Vos_amp | amplifier with its bias and DAC at code 16, output held at VG | -118 uV |
| LSB and its TC | the same at codes 8 and 24 | 294.9 uV, -50 ppm/K |
| S_line | mirror and amplifier 50 mV either side of VDD | -0.64 mV/V |
| TAU | R2 plus Q3's emitter resistance on the filter capacitor and 2 pF | 5.79 us |
| CMP_NOISE | `.noise` of the amplifier and the comparator's preamplifier in the search state, 25 kHz to 1 GHz | 32 uV (0.11 steps) |

In the sign-off run of this tree `err_mv` is 0.73 mV at tt (0.41, 0.06 and 0.73 mV at codes 4, 16 and 28), and
the decision noise is 0.11 steps. The row holds at tt only, so CI runs the bench there alone. Run by itself at the
other corners (`make model CORNER=...`) on the circuit before the DAC's drivers and the pair changed, the bench gave
0.86 mV at ss_cold and ss_hot, 0.51 mV at ff_hot and 0.45 mV at ff_cold, with at most 0.15 steps of decision noise;
those runs were not repeated on this tree. CMP_NOISE is an estimate, because ngspice devices
make no noise in a transient. The defaults of the
model are the tt figures, rounded, except that Vos_amp and the step's TC default to zero, so that vos and LSB alone
set the code in a logic bench.

TAU matters for VALID. A step of 15.5 units of 0.25 mV at the input moves VREF by 34 to 43 mV at the close, and VREF's node then
settles with 5.7 us at tt and 7.4 us at ss_hot, so the run phase is 40 cycles (see the design notes, sections
"Settling at VALID" and "A shorter sequence for a clock 10 % off").

### Calibration records on the model

Calibration over the whole offset range is too long for transistors in CI, so `make model-records` runs the SAR's
RTL around the model in Icarus, with the parameters that the model bench fits at tt and the comparator's decision
noise estimated from `.noise` (32 uV rms, 0.11 steps). It compares each part with an ideal one (the amplifier's own
offset cancelled, trim at 16) and with an offset-free part calibrated alongside.

| record (model, tt parameters) | result |
|---|---|
| planted offsets from -7.0 to +7.0 mV in quarter steps, 27 C | within 1.96 mV of the ideal part wherever the code is 1 to 30, codes 0 to 31 over the sweep |
| ±3, ±6, ±12 and ±15 steps calibrated at -40, 27 and 125 C, held, -40 to 125 C | box TC 21.6 to 23.2 ppm/C; VREF less the offset-free part spreads by at most 0.37 mV |
| 500 Gaussian offsets, sigma 1.15 mV, 27 C | error from the ideal part sigma 0.94 mV, worst 2.41 mV, none at code 0 or 31 |

In the model a silent comparator would leave at most half a step, 1.49 mV at VREF; the decision noise widens that.
The plot is `doc/model_calibration.png`.

### Runs outside CI

`make mc100` draws mismatch on seeds that CI does not use. Before the shorter sequence, 100 samples at tt gave 0.01
to 6.41 mV after calibration (2.47 mV rms) and -23.6 to +20.0 mV before it, 20 at ss_cold 0.06 to 5.63 mV, and 20 at
ff_cold 0.35 to 6.26 mV. With trials of 6 cycles the ss_cold set gave 0.08 to 5.69 mV, and the tt and ff_cold sets
were not run again. `make crossings` runs the startup, loop, line, trimstep, caloffset, rsthold and viloop benches
at eight crossings of process, passives, supply and temperature that no locked corner covers and at the twelve
process skews (sf and fs at -40 C and 1.62 V, 125 C and 1.62 V, 125 C and 1.98 V, with slow and with fast passives),
and power-ups from 1 us and 1 ms supply ramps at the five corners. On the 80-cycle sequence every row holds there.
At fs with slow passives, 125 C and 1.62 V, line is 0.06 mV (0.59 mV at code 0), and the worst residual over all
twenty crossings is 0.69 units of 0.25 mV on 1 us and on 0.9 us clocks. VREF at VALID is at most 0.48 mV from final
on a 1 us clock and 0.82 mV on a 0.9 us clock (ff with slow passives, 125 C, +15.5 units), the phase margin 60.6
degrees or more and the trim step flat within 1.95 %. The supply current, a row at typical only, reaches 34.3 uA at
fs with fast passives at 125 C and 1.98 V. The runs and their figures are in the design notes
(`doc/design_notes.rst`, section "Runs outside CI").

`make drift-sensitivity` moves one device group of the mismatch-free part at a time by the kit's 1-sigma
mismatch, calibrates it at 27 C and holds the code from -40 to 125 C (the drift bench of
`crossings/crossings.toml`, three ngspice runs at a time, 10 minutes). At tt the drift sigma is 2.11 mV from the
pnps, 0.51 mV from R2/R1, 0.40 mV from the amplifier's load, 0.26 mV from the DAC and at most 0.12 mV from each
other group, 2.23 mV root-sum-square against the 2.25 mV rms of twenty calibrated samples. The budget and the
next cut are in the design notes, section "Drift of calibrated parts".

### Resistor ratio

`make ratio` simulates one pnp_05v5_W3p40L3p40 from -40 to 125 C at its PTAT branch current (3 uA at 27 C) and
feeds the VBE sweep to the ratio calculator (`src/bgratio`). It gives A = 20.32 (the VBE slope over the VT slope at
42.5 C) and R2/R1 = A / ln 8 = 9.77. The array is built as 39 units over 4, 9.75.

The calculator also works the other way round:

```
python3 -m bgratio ratio --a 23.53 --n 8      # r2_over_r1 = 11.3155
python3 -m bgratio area --a 23.53 --r2r1 10   # n = 10.5171
python3 -m bgratio slope build/char/pnp_vbe.txt --at 42.5 --n 8
```

(run with `PYTHONPATH=src`, or after `pip install .`).

## Set-up

The machine needs the SKY130 kit under `PDK_ROOT`, ngspice with d_cosim and Icarus's libvvp, xschem, Icarus
Verilog, Magic, Netgen, KLayout, Python 3 and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; while items stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

Main job, building the netlists, the compiled SAR, the bench copies and the core layout:

```
make
```

Tests, the calculator's and the command benches' pytest cases and `signoff run` on every configuration in
`signoff/`:

```
make test
```

`make sim BENCH=startup CORNER=tt` runs one bench at one corner, and `make demo` plots a power-up at tt into
`build/demo/powerup.png` (it needs matplotlib: `pip install ".[plot]"`). `make crossings`, `make mc100` and `make model-records` run the
studies above. `make datasheet` redraws the plots and the table of characteristics of `doc/datasheet.rst` from a
finished `make signoff`. `.ci/run` installs what CI needs and runs `make test` on a clean clone, with shared/ beside it and an empty HOME.

### CI time

CI must finish within 120 minutes, and hosts of the same kind differ by about three times. A clean clone's CI took
26 to 32 minutes on this machine's 8 cores and 81.5 on a slower host. On a busy host the spec check's wall time is
its summed run time over its 8 workers, and never less than its longest run, so we budget those two and not one
host's wall clock. After `make signoff` or a CI run,

```
python3 scripts/ci_time.py build/signoff/bandgap/spec
```

prints the runs, the summed run time and the longest run of each bench (a run lasts from the first to the last file
of its folder). The budget is the summed run time no higher than before the clock-period rows were added, and no run
over 6 minutes on the slow host, about 2 minutes here.

| spec check, this machine | runs | summed run time | longest run |
|---|---|---|---|
| before: clean-clone CI of the tree before the caldrift split (wall 1929 s, spec check 1591 s) | 173 | 12231 s | 616 s (caldrift, ss_hot) |
| after: clean-clone CI of this tree, with the 25 clock-period runs and the drift row (wall 1809 s, spec check 1458 s, faults 326 s) | 213 | 11104 s | 155 s (flow) |

No other simulation ran beside either CI run. The savings are caldrift's split into four pieces with 15 C sweeps, a
250 ns print step in the startup, caloffset and mc decks and in the calibration deck of caldrift and tccal, and
the shorter calibration sequence. The design notes (section "CI time") give the figures by bench and the runs that
show the rows read the same. After the split the longest runs are the flow (155 s) and trimstep at tt (150 s),
where the CI before gave them 124 and 126 s. The slow host's summed run time was 2.65 times this machine's, so
those two runs would take about 6.6 to 6.8 minutes there, over the 6-minute aim. Neither was split, and that
stays open. A second clean-clone CI, of the next commit (docs and the datasheet script only), took 1491 s
(spec check 1159 s, summed run time 8787 s, longest run 118 s, trimstep at tt) with a values.csv identical to the
first, so run times on this machine spread by about a fifth from run to run.

A clean-clone CI of the commit that gives the calibrated residual on transistors in the datasheet (documents only,
same code tree), run with the lock beside the clone as CI has it, took 3368 s: spec check 2753 s, faults 586 s,
summed run time 21034 s over 213 runs, longest run 272 s (trimstep at tt). The lock compared equal. Its values.csv
is identical to that of a clean clone of the same commit run earlier without the lock (3116 s). Its summed run time
is 1.9 times that of the 1809 s run above, with no other simulation beside it, on the host of a later session; the
cause was not looked into, and the 6-minute aim for the longest run stays open.
