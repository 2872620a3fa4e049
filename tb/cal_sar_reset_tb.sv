`timescale 1ns/1ps

// Reset test of cal_sar: no output may be x or z under reset or before the search reads cmp
module cal_sar_reset_tb;

    localparam real PERIOD_NS    = 1000.0;
    localparam real SAMPLE_NS    = 50.0;
    localparam real SETTLE_NS    = 0.001;
    localparam real RELEASE_NS   = 200.0;
    localparam real INTERRUPT_NS = 300.0;
    localparam int  RESET_CYCLES = 5;
    localparam int  STOP_CYCLES  = 20;
    localparam real WATCHDOG_NS  = 2.0e6;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       hold, tie, cc_off, park, comp_en, comp_clk, valid, eq;

    bit          watching = 1'b0;
    string       phase    = "";
    logic [12:0] seen     = '0;
    int          samples  = 0;

    cal_sar dut (.*);

    always #(PERIOD_NS / 2.0) if (clock_on) clk = !clk;

    function automatic string bit_name(input int index);
        case (index)
            12, 11, 10, 9, 8: return $sformatf("trim[%0d]", index - 8);
            7:                return "hold";
            6:                return "tie";
            5:                return "cc_off";
            4:                return "park";
            3:                return "comp_en";
            2:                return "comp_clk";
            1:                return "valid";
            default:          return "eq";
        endcase
    endfunction

    // Each bit is compared with 0 and 1 one at a time because Icarus's $isunknown can give 1 for a
    // concatenation of known nets.
    task automatic check_known();
        logic [12:0] value;

        value = {trim, hold, tie, cc_off, park, comp_en, comp_clk, valid, eq};
        samples++;
        for (int index = 0; index < 13; index++) begin
            if (value[index] !== 1'b0 && value[index] !== 1'b1 && !seen[index]) begin
                seen[index] = 1'b1;
                $display("UNKNOWN %.3f us, %s: %s is %b", $realtime / 1000.0, phase, bit_name(index), value[index]);
            end
        end
    endtask

    // samples between clock edges while a window is open
    initial begin
        #(SETTLE_NS);
        forever begin
            if (watching)
                check_known();
            #(SAMPLE_NS);
        end
    end

    task automatic watch(input string name);
        phase    = name;
        watching = 1'b1;
    endtask

    task automatic assert_reset(input string name);
        rst_n = 1'b0;
        #(SETTLE_NS);
        watch(name);
        check_known();
    endtask

    // released between edges; watched until the first strobe, because the next edge puts cmp into trim
    task automatic release_reset();
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        #(RELEASE_NS);
        rst_n = 1'b1;
        phase = "after release, before the first strobe";
        @(posedge comp_clk);
        #(SETTLE_NS);
        check_known();
        watching = 1'b0;
    endtask

    initial begin
        // An assignment here, not at the declaration, so that time zero sees a falling edge of rst_n.
        rst_n = 1'b0;
        assert_reset("from time zero");
        release_reset();

        // mid-search with the clock running and cmp unknown
        repeat (2) @(posedge comp_clk);
        #(INTERRUPT_NS);
        assert_reset("mid-search, clock running");
        release_reset();

        // mid-search with the clock stopped high and cmp floating
        cmp = 1'bz;
        repeat (2) @(posedge comp_clk);
        #(INTERRUPT_NS);
        clock_on = 1'b0;
        #(STOP_CYCLES * PERIOD_NS);
        assert_reset("mid-search, clock stopped");
        #(STOP_CYCLES * PERIOD_NS);
        clock_on = 1'b1;
        phase = "clock restarted under reset";
        release_reset();

        $display("cal_sar_reset_tb: %0d samples of 13 output bits", samples);
        $display("unknown_outputs = %0d", $countones(seen));
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "still running after %.0f ms of simulated time", WATCHDOG_NS / 1.0e6);
    end

endmodule
