`timescale 1ns/1ps

// Hold the loop open, move the trim, close it and watch VREF settle
module model_settle_tb;

    real        temp_c = 27.0, vdd = 1.8, vos = 0.0, vref, start;
    logic [4:0] trim = 5'd16;
    logic       hold = 1'b0, cmp;

    bandgap_model #(.R21(10.0), .LN_N(2.0794415), .NF(1.0), .R1_TC1(0.0), .R1_TC2(0.0), .LSB(0.25e-3),
                    .TAU_NS(4000.0)) model (
        .temp_c, .vdd, .vos, .trim, .hold, .tie(1'b0), .comp_en(1'b0), .comp_clk(1'b0), .cmp, .vref
    );

    initial begin
        #100;
        start = vref;
        $display("start = %0.12f", vref);

        hold = 1'b1;
        #10;
        trim = 5'd20;
        #10000;
        $display("held = %0.12f", vref);

        hold = 1'b0;
        #4001;
        $display("after_tau = %0.12f", vref);
        #200000;
        $display("final = %0.12f", vref);
        $finish;
    end

endmodule
