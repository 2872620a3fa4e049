`timescale 1ns/1ps

// Real-number model of the calibrated bandgap reference.
// VREF follows the first-order bandgap equation with the amplifier's offset, less the trim correction, multiplied by
// the offset gain R2/R1 + 1/ln N. While hold is high the loop is open and VREF keeps the value it had, and a strobe
// of comp_clk with tie and comp_en high decides the sign of the remaining input-referred offset, as cal_comp does.
// The defaults are design values; the model bench replaces them with figures from block runs at its corner.
module bandgap_model #(
    // Q3's VBE at T0 and its curvature under a PTAT current (pnp over temperature)
    parameter real VBE0      = 0.70,
    parameter real ETA       = 4.0,
    parameter real VG0       = 1.17,
    parameter real T0        = 300.15,

    // PTAT term (resistor ratio and the array's ln N from its dVBE)
    parameter real R21       = 9.75,
    parameter real LN_N      = 2.0794,

    // trim step at the amplifier input and its relative change per kelvin
    parameter real LSB       = 0.25e-3,
    parameter real LSB_TC    = 0.0,

    // supply coefficient of VREF about 1.8 V
    parameter real S_LINE    = 2.0e-3,

    // rms input-referred noise of one comparator decision
    parameter real CMP_NOISE = 0.0,
    parameter int  SEED      = 1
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

    real t_k, vt, vbe3, lsb_t, residual, v_closed;
    int  seed = SEED;

    // first-order bandgap with the trimmed offset
    always @* begin
        t_k      = temp_c + 273.15;
        vt       = K_OVER_Q * t_k;
        vbe3     = VG0 - (VG0 - VBE0) * t_k / T0 - (ETA - 1.0) * vt * $ln(t_k / T0);
        lsb_t    = LSB * (1.0 + LSB_TC * (t_k - T0));
        residual = vos - (real'(trim) - 16.0) * lsb_t;
        v_closed = vbe3 + R21 * vt * LN_N - (R21 + 1.0 / LN_N) * residual + S_LINE * (vdd - 1.8);
    end

    // open loop holds VREF
    always @* if (!hold) vref = v_closed;

    // A planted offset at the + input raises the code, and the calibration half step makes the search round.
    always @(posedge comp_clk) begin
        if (tie && comp_en)
            cmp <= (residual + 0.5 * lsb_t + CMP_NOISE * $dist_normal(seed, 0, 1000) / 1000.0) > 0.0;
        else
            cmp <= 1'bx;
    end

endmodule
