`timescale 1ns/1ps

// Real-number model of the calibrated bandgap reference.
// In closed loop VREF is Q3's VBE plus the PTAT drop on R2, less the remaining input offset times the offset gain,
// plus a supply term, and after a change it settles with the time constant of the VREF node. While hold is high the
// loop is open and VREF keeps its value, and a strobe of comp_clk with tie and comp_en high decides the sign of the
// remaining offset as cal_comp does. The defaults are the model bench's figures at tt, rounded, and the bench passes
// its own from block runs at its corner.
module bandgap_model #(
    // Q3's VBE at VT ln 8 / R1(T0), fitted over -40 to 125 C (pnp array run):
    // VBE = VG0 - (VG0 - VBE0) T / T0 - (ETA - 1) VT ln(T / T0)
    parameter real VG0         = 1.111,
    parameter real VBE0        = 0.7078,
    parameter real ETA         = 5.56,
    parameter real T0          = 300.15,

    // dVBE / (VT d ln I) of Q3 (pnp array run at 1.1 times the current)
    parameter real NF          = 1.019,

    // R2 / R1, and R1 relative to T0: 1 + R1_TC1 dT + R1_TC2 dT^2 (resistor array run)
    parameter real R21         = 9.75,
    parameter real R1_TC1      = 0.49e-3,
    parameter real R1_TC2      = 1.18e-6,

    // ln N = (VBE1 - VBE2) / VT of Q1 against Q2's eight units at the core current,
    // LN_N (1 + LN_N_TC1 dT + LN_N_TC2 dT^2) (pnp array run)
    parameter real LN_N        = 2.107,
    parameter real LN_N_TC1    = 27.0e-6,
    parameter real LN_N_TC2    = 0.0,

    // I3 / I2, P3 against P2 with the drains at the core's voltages, MIRROR (1 + MIRROR_TC dT) (mirror run)
    parameter real MIRROR      = 1.0,
    parameter real MIRROR_TC   = 0.0,

    // amplifier offset at code 16 as a source at the + input, VOS_AMP + VOS_AMP_TC1 dT + VOS_AMP_TC2 dT^2
    // (amplifier run: minus the input difference that puts the output at VG). Zero by default, and so is the
    // step's TC below, so that vos and LSB alone set the code that a logic bench expects.
    parameter real VOS_AMP     = 0.0,
    parameter real VOS_AMP_TC1 = 0.0,
    parameter real VOS_AMP_TC2 = 0.0,

    // trim step at the amplifier input, LSB (1 + LSB_TC dT), from codes 8 and 24 (amplifier run)
    parameter real LSB         = 0.291e-3,
    parameter real LSB_TC      = 0.0,

    // dVREF / dVDD about VDD0 (mirror and amplifier runs 50 mV either side of the supply)
    parameter real S_LINE      = -0.87e-3,
    parameter real VDD0        = 1.8,

    // VREF settling, (R2 + NF VT / I3) (C_filter + 2 pF of load) (resistor array, pnp array and filter runs)
    parameter real TAU_NS      = 5790.0,

    // rms input-referred noise of one decision (noise run). ngspice devices are silent in transient, so this is an
    // estimate from .noise of the amplifier and the comparator's preamplifier as they stand in the search, 25 kHz
    // to 1 GHz, 0.12 steps at tt.
    parameter real CMP_NOISE   = 36.0e-6,
    parameter int  SEED        = 1
) (
    input  real        temp_c,
    input  real        vdd,
    input  real        vos,
    input  logic [4:0] trim,
    input  logic       hold,
    input  logic       tie,
    input  logic       comp_en,
    input  logic       comp_clk,
    output logic       cmp,
    output real        vref
);

    localparam real K_OVER_Q = 8.617333e-5;
    localparam real LN_8     = 2.0794415;

    // settling in steps of an eighth of TAU_NS (DECAY is exp(-1/8)), until VREF is within a nanovolt
    localparam real STEP_NS  = TAU_NS / 8.0;
    localparam real DECAY    = 0.8824969;
    localparam real SETTLED  = 1.0e-9;

    real t_k, dt, vt, ln_n, r1_rel, mirror, lsb_t, vos_amp_t;
    real vbe3, ptat, gain, residual, supply, v_closed;
    int  seed = SEED;
    bit  started = 1'b0;

    assign t_k    = temp_c + 273.15;
    assign dt     = t_k - T0;
    assign vt     = K_OVER_Q * t_k;
    assign ln_n   = LN_N * (1.0 + LN_N_TC1 * dt + LN_N_TC2 * dt * dt);
    assign r1_rel = 1.0 + R1_TC1 * dt + R1_TC2 * dt * dt;
    assign mirror = MIRROR * (1.0 + MIRROR_TC * dt);

    // Q3 runs at mirror VT ln N / R1(T), not at the pnp run's VT ln 8 / R1(T0)
    assign vbe3 = VG0 - (VG0 - VBE0) * t_k / T0 - (ETA - 1.0) * vt * $ln(t_k / T0)
                + NF * vt * $ln(mirror * ln_n / (LN_8 * r1_rel));

    // PTAT drop on R2
    assign ptat = mirror * R21 * vt * ln_n;

    // remaining offset, trim step and offset gain
    assign lsb_t     = LSB * (1.0 + LSB_TC * dt);
    assign vos_amp_t = VOS_AMP + VOS_AMP_TC1 * dt + VOS_AMP_TC2 * dt * dt;
    assign residual  = vos + vos_amp_t - (real'(trim) - 16.0) * lsb_t;
    assign gain      = mirror * R21 + NF / ln_n;

    assign supply   = S_LINE * (vdd - VDD0);
    assign v_closed = vbe3 + ptat - gain * residual + supply;

    // VREF starts settled, then follows v_closed with TAU_NS while the loop is closed and keeps its value while open
    always begin
        if (hold !== 1'b0 || vref == v_closed)
            @(v_closed, hold);
        else if (!started || $realtime == 0.0) begin
            vref    = v_closed;
            started = 1'b1;
            @(v_closed, hold);
        end else begin
            #(STEP_NS);
            if (hold === 1'b0)
                vref = (vref - v_closed < SETTLED && v_closed - vref < SETTLED)
                     ? v_closed : v_closed + DECAY * (vref - v_closed);
        end
    end

    // A planted offset at the + input raises the code, and the calibration half step makes the search round.
    always @(posedge comp_clk) begin
        if (tie && comp_en)
            cmp <= (residual + 0.5 * lsb_t + CMP_NOISE * $dist_normal(seed, 0, 1000) / 1000.0) > 0.0;
        else
            cmp <= 1'bx;
    end

endmodule
