# gatecal-bandgap

A calibrated 1.2 V bandgap reference for the ADC and brown-out monitor of a SKY130 microcontroller. It runs from
1.62 to 1.98 V and from -40 to 125 C. The part gets no tester trim, so at every power-up the reference nulls the
offset of its own error amplifier with a 5-bit SAR search, then closes its loop and raises VALID.

The core is the three-branch op-amp-loop bandgap: matched PMOS sources feed Q1, Q2 (8 times Q1's area) through R1,
and Q3 through R2, so VREF = VBE3 + (R2/R1)·ln 8·VT. During calibration the loop is opened with VG held on the PMOS
gates, both amplifier inputs are tied to Q1's emitter, the Miller capacitor is switched out, and a StrongARM
comparator reads the amplifier output against VDD/2 while the SAR sets a current DAC in the first stage.

![Power-up at tt: VREF, VALID and the trim code](doc/powerup_tt.png)

## Block diagram

```
 VDD ──┬──────────┬───────────────────────────────┬──────────────────────┐
   [bg_startup]  [bg_mirror: P1  P2  P3  Pamp]     [cal_comp + cal_div, off after calibration]
       │ pulls VG  │ VG (12.5 pF of gates holds it)                    ▲ cmp
       └──────────►│    a│      b│      vref──R2──Q3    2 pF         │
                   │     Q1     R1──Q2 (x8)                           │
                   │     │       │                                    │ amp_out against VDD/2
      ┌─SW_HOLD────┴── amp_out   │    + input = b, - input = a        │
   [bg_amp: amp_pair + amp_stage, Cc switched out in calibration] ◄─ SW_SEL / SW_TIE
       ▲ trim[4:0], cal          ▲ ccoff, park           ▲ comp_en, comp_clk
   [cal_dac] ◄──────── [cal_sar.sv, through sky130_fd_sc_hd__buf_2 cells] ◄── CLK 1 MHz, RST_N
                                   └──► VALID
```

| block | file | contents |
|---|---|---|
| `bg_qarray` | `xschem/bg_qarray.sch` | pnp_05v5_W3p40L3p40: Q1, Q2 as 8 instances, Q3, 6 dummies |
| `bg_rarray` | `xschem/bg_rarray.sch` | res_high_po units W 2 L 27: R1 of 4 units (216 um²), R2 of 39, 2 dummies at each end |
| `bg_mirror` | `xschem/bg_mirror.sch` | P1, P2, P3, Pamp of 4 x pfet W 7.5 L 18.5 each; drain resistors on P1 and P2; low-pass on Pamp's gate |
| `bg_startup` | `xschem/bg_startup.sch` | pulls VG down whenever the sensed core current is below about a quarter |
| `amp_pair` | `xschem/amp_pair.sch` | nfet_01v8_lvt pair, 80 um² a side in two halves |
| `amp_stage` | `xschem/amp_stage.sch` | mirror load, tail, second stage, switched Miller Cc and Rz, park, keep-alive bias |
| `cal_dac` | `xschem/cal_dac.sch` | 5-bit binary current DAC into the first stage, 0.25 mV a code at tt, plus one unit during the search |
| `cal_comp` | `xschem/cal_comp.sch` | preamplifier, StrongARM latch and set-reset latch, power-gated |
| `cal_div` | `xschem/cal_div.sch` | res_high_po divider to VDD/2, switched off |
| `cal_switch` | `xschem/cal_switch.sch` | SW_SEL and SW_TIE (lvt transmission gates), SW_HOLD (series NMOS) |
| `bg_core`, `bg_amp` | `spice/` | the levels above the leaves |
| `bandgap_analog` | `spice/bandgap_analog.spice` | every analog block and the kit buffers on the control lines |
| `bandgap_top` | `spice/bandgap_top.spice` | `bandgap_analog` with the SAR (d_cosim in simulation) |
| `cal_sar` | `rtl/cal_sar.sv` | the SAR state machine: wait, hold, search, close, run |

Some schematics are typed out by the scripts in `xschem/gen/`, and say so; `bg_startup.sch` and `cal_div.sch` are
hand-written.

### Ports of `bandgap_top`

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | output | the reference, up to 2 pF of load |
| clk | input | 1 MHz; may stop once VALID is high |
| rst_n | input | low holds the amplifier output low and restarts calibration on release |
| valid | output | high 16 cycles after the loop is closed |
| trim[4:0] | output | the code that calibration found (16 is no correction) |

### Calibration sequence

| phase | cycles | what happens |
|---|---|---|
| reset | while rst_n is low | park holds the amplifier output and VG low, so the core runs at full current |
| wait | 16 | park released after 2 cycles; the loop settles at trim 16 |
| hold | 2 | SW_HOLD opens, then SW_TIE ties the + input to a, Cc goes out, the comparator and divider go on |
| search | 20 | 4 cycles a bit, MSB first: trial code, two cycles of settling, strobe; a high comparator keeps the bit |
| close | 3 | park on with SW_TIE, Cc and comparator released, then SW_HOLD closes, then park off |
| run | | VALID rises 16 cycles later; the code is held in flops |

With rst_n released at 12 us, VALID rises at 67 us.

## Results

All figures below are from the schematic (no layout is drawn yet), with estimated wire loads and MOS junction areas,
from `signoff run signoff/bandgap.toml` on this tree (SIGNOFF OPEN, spec 14 of 20 items passed, the six open ones
being the parts not built yet). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and
ff_hot (1.98 V, 125 C).

| row | limit | result | corner of the worst | status |
|---|---|---|---|---|
| VREF at 27 C, typical (startup bench) | 1.17 to 1.27 V | 1.238 V | tt | met |
| VREF at every corner (startup bench) | 1.17 to 1.27 V | 1.2344 to 1.238 V | ss_cold | met |
| box TC, -40 to 125 C (tc bench, trim 16) | ≤ 80 ppm/C | 26.5 to 29.4 ppm/C | ff_hot | met, on the schematic, not the extracted core |
| TC at typical (stretch) | ≤ 40 ppm/C | 27.2 ppm/C | tt | met |
| mismatch, 20 seeds, after calibration (mc bench) | ≤ 12 mV | 0.03 to 3.9 mV | tt sample 4 | met |
| mismatch before calibration, printed beside | none | -14.5 to +13.8 mV | tt | printed |
| line, 1.62 to 1.98 V at -40 and 125 C (line bench) | ≤ 3 mV | 0.10 to 0.67 mV | ff_hot, 125 C | met |
| loop phase margin, 2 pF on VREF (loop bench) | ≥ 50° | 66 to 96° | ff_hot | met |
| settling from a 10 us ramp (startup bench) | ≤ 100 us | 67.0 us | every corner | met |
| supply current, clock stopped (startup bench) | ≤ 32 uA | 19.9 uA | tt | met |
| PSRR at 10 kHz (stretch) | ≥ 55 dB | 49.9 to 52.3 dB | ss_hot | **unmet** |
| model against extracted transistors | ≤ 2 mV | not built | | **open** |
| SAR bench, reset test, OpenROAD flow | | not built | | **open** |

Rows of our own, for the design review's findings:

| row (bench) | limit | result | corners |
|---|---|---|---|
| `cal_offset_residual` (caloffset, -15.5, -0.5, +0.5, +15.5 LSB planted) | ≤ 1 LSB | 0.08 to 0.28 LSB | tt |
| `cal_close_vref` (caloffset, same offsets) | 1.17 to 1.27 V | 1.2387 to 1.2396 V | tt |
| `cal_close_current` (caloffset, same offsets) | ≥ 5 uA | 19.97 to 20.01 uA | tt |
| `cal_offset_corners` (caloffset, ±12 LSB, 3 mV) | ≤ 1 LSB | 0.24 to 0.89 LSB | every corner |
| `reset_search_vref_min` (rstsearch) | ≥ 0.8 V | 0.92 to 1.11 V | every corner |
| `reset_search_residual` (rstsearch) | ≤ 1 LSB | 0.27 to 0.78 LSB | every corner |

Whatever is not met or not built is listed in `signoff/pending`, which CI prints first.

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
Verilog, Python 3 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; while items stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

Main job, building the netlists, the compiled SAR and the bench copies:

```
make
```

Tests, the calculator's pytest cases and `signoff run` on every configuration in `signoff/`:

```
make test
```

`make sim BENCH=startup CORNER=tt` runs one bench at one corner, and `make demo` plots a power-up at tt into
`build/demo/powerup.png` (it needs matplotlib: `pip install ".[plot]"`). `.ci/run` installs what CI needs and runs
`make test`. The whole of it took 180 s on a clean clone with an empty HOME, on this 8-core machine
(`signoff run` 167 s of it), inside the 30-minute aim.
