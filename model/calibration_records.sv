`timescale 1ns/1ps

// Calibration records on the model: cal_sar around two bandgap models, one with a planted offset and one without
module calibration_records;

    localparam real PERIOD_NS   = 1000.0;
    localparam int  VALID_EDGE  = 80;
    localparam int  AFTER_EDGES = 4;
    localparam real SETTLE_NS   = 60000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        temp_c = 27.0;
    real        vdd = 1.8;
    real        vos = 0.0;
    real        vos_sigma_mv;
    int         trials;
    int         seed = 7;

    logic       cmp, cmp_free;
    logic [4:0] trim, trim_free;
    logic       hold, tie, cc_off, park, comp_en, comp_clk, valid, eq;
    logic       hold_free, tie_free, cc_off_free, park_free, comp_en_free, comp_clk_free, valid_free, eq_free;
    real        vref, vref_free, vref_ideal, vos_ideal;

    // part with the planted offset
    cal_sar sar (
        .clk, .rst_n, .cmp, .trim, .hold, .tie, .cc_off, .park, .comp_en, .comp_clk, .valid, .eq
    );
    bandgap_model #(
`include "model_params.svh"
        , .SEED(11)
    ) part (
        .temp_c, .vdd, .vos, .trim, .hold, .tie, .comp_en, .comp_clk, .cmp, .vref
    );

    // offset-free part, calibrated alongside
    cal_sar sar_free (
        .clk, .rst_n, .cmp(cmp_free), .trim(trim_free), .hold(hold_free), .tie(tie_free), .cc_off(cc_off_free),
        .park(park_free), .comp_en(comp_en_free), .comp_clk(comp_clk_free), .valid(valid_free), .eq(eq_free)
    );
    bandgap_model #(
`include "model_params.svh"
        , .SEED(23)
    ) part_free (
        .temp_c, .vdd, .vos(0.0), .trim(trim_free), .hold(hold_free), .tie(tie_free), .comp_en(comp_en_free),
        .comp_clk(comp_clk_free), .cmp(cmp_free), .vref(vref_free)
    );

    // ideal part: trim at 16 and the amplifier's own offset cancelled, so no offset and no quantization
    bandgap_model #(
`include "model_params.svh"
    ) part_ideal (
        .temp_c, .vdd, .vos(vos_ideal), .trim(5'd16), .hold(1'b0), .tie(1'b0), .comp_en(1'b0), .comp_clk(1'b0),
        .cmp(), .vref(vref_ideal)
    );
    assign vos_ideal = -part_ideal.vos_amp_t;

    always #(PERIOD_NS / 2.0) clk = !clk;

    task automatic calibrate(input real offset_v);
        rst_n = 1'b0;
        vos   = offset_v;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (VALID_EDGE + AFTER_EDGES) @(posedge clk);
        if (valid !== 1'b1 || valid_free !== 1'b1) begin
            $display("calibration_records: no VALID at %0.3f mV", offset_v * 1e3);
            $fatal(1);
        end
        #(SETTLE_NS);
    endtask

    initial begin
        static real cal_temps[3] = '{-40.0, 27.0, 125.0};
        static real drift_lsb[8] = '{-15.0, -12.0, -6.0, -3.0, 3.0, 6.0, 12.0, 15.0};
        real lsb;

        if (!$value$plusargs("vos_sigma_mv=%f", vos_sigma_mv) || !$value$plusargs("trials=%d", trials)) begin
            $display("calibration_records: needs +vos_sigma_mv and +trials");
            $fatal(1);
        end
        lsb = part.LSB;

        // offsets over 1.5 times the DAC range, both signs, at 27 C
        for (int step = -96; step <= 96; step++) begin
            calibrate(step * 0.25 * lsb);
            $display("cal %0.5f %0d %0d %0.6f", vos * 1e3, trim, trim_free, (vref - vref_ideal) * 1e3);
        end

        // VREF over temperature, calibrated at each end and at 27 C, code held
        foreach (cal_temps[c]) begin
            foreach (drift_lsb[d]) begin
                temp_c = cal_temps[c];
                calibrate(drift_lsb[d] * lsb);
                for (int t = -40; t <= 125; t += 5) begin
                    temp_c = t;
                    #(SETTLE_NS);
                    $display("drift %0.5f %0.1f %0.1f %0d %0.7f %0.7f", vos * 1e3, cal_temps[c], temp_c, trim,
                             vref, vref_free);
                end
            end
        end

        // residual for Gaussian offsets at 27 C
        temp_c = 27.0;
        repeat (trials) begin
            calibrate(vos_sigma_mv * 1e-3 * $dist_normal(seed, 0, 100000) / 100000.0);
            $display("dist %0.5f %0d %0.6f", vos * 1e3, trim, (vref - vref_ideal) * 1e3);
        end

        $display("calibration_records: done");
        $finish;
    end

endmodule
