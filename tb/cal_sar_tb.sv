`timescale 1ns/1ps

// Self-checking bench of cal_sar around the real-number model of the bandgap
module cal_sar_tb;

    // A binary LSB keeps the offset, the trim correction and the half step exact in floating point,
    // so a half-step boundary is a true tie in the model's comparison.
    localparam real LSB       = 2.0 ** -12;

    // A silent comparator keeps the half-step ties exact, and VREF follows the code at once, so the checks
    // after VALID read the logic. VREF's own settling is judged on the transistors.
    localparam real CMP_NOISE = 0.0;
    localparam real TAU_NS    = 1.0;
    localparam real PERIOD_NS = 1000.0;

    // phase lengths of cal_sar, in cycles
    localparam int WAIT_CYCLES  = 6;
    localparam int PARK_CYCLES  = 2;
    localparam int HOLD_CYCLES  = 2;
    localparam int BIT_CYCLES   = 6;
    localparam int BITS         = 5;
    localparam int CLOSE_CYCLES = 2;
    localparam int RUN_CYCLES   = 40;

    // rising edges after rst_n's release at which each phase starts
    localparam int OPEN_EDGE   = WAIT_CYCLES;
    localparam int TIE_EDGE    = OPEN_EDGE + 1;
    localparam int SEARCH_EDGE = OPEN_EDGE + HOLD_CYCLES;
    localparam int CLOSE_EDGE  = SEARCH_EDGE + BITS * BIT_CYCLES;
    localparam int LOOP_EDGE   = CLOSE_EDGE + CLOSE_CYCLES;
    localparam int VALID_EDGE  = LOOP_EDGE + RUN_CYCLES;

    localparam int  RESET_CYCLES  = 3;
    localparam int  AFTER_CYCLES  = 4;
    localparam real RELEASE_NS    = 200.0;
    localparam real INTERRUPT_NS  = 300.0;
    localparam real SETTLE_NS     = 0.001;
    localparam real WATCHDOG_NS   = 100.0e6;

    typedef struct packed {
        logic [4:0] trim;
        logic       hold;
        logic       tie;
        logic       cc_off;
        logic       park;
        logic       comp_en;
        logic       comp_clk;
        logic       valid;
        logic       eq;
    } outputs_t;

    // trim 16 and park high
    localparam outputs_t RESET_VALUES = {5'd16, 3'b000, 1'b1, 4'b0000};

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       cmp;
    logic [4:0] trim;
    logic       hold, tie, cc_off, park, comp_en, comp_clk, valid, eq;

    real temp_c = 27.0;
    real vdd    = 1.8;
    real vos    = 0.0;
    real vref, vref_found, vref_free, vref_next;

    int       failures     = 0;
    int       checks       = 0;
    int       calibrations = 0;
    int       edges        = 0;
    real      offset_lsb   = 0.0;
    int       code         = 16;
    bit       closed       = 1'b0;
    bit       stopped      = 1'b0;
    outputs_t last;

    cal_sar dut (.*);

    bandgap_model #(.LSB(LSB), .CMP_NOISE(CMP_NOISE), .TAU_NS(TAU_NS)) model (
        .temp_c, .vdd, .vos, .trim, .hold, .tie, .comp_en, .comp_clk, .cmp, .vref
    );

    // closed-loop references: at the code found, offset-free, and one step up from it
    bandgap_model #(.LSB(LSB), .CMP_NOISE(CMP_NOISE), .TAU_NS(TAU_NS)) at_found (
        .temp_c, .vdd, .vos, .trim,
        .hold(1'b0), .tie(1'b0), .comp_en(1'b0), .comp_clk(1'b0), .cmp(), .vref(vref_found)
    );
    bandgap_model #(.LSB(LSB), .CMP_NOISE(CMP_NOISE), .TAU_NS(TAU_NS)) offset_free (
        .temp_c, .vdd, .vos(0.0), .trim(5'd16),
        .hold(1'b0), .tie(1'b0), .comp_en(1'b0), .comp_clk(1'b0), .cmp(), .vref(vref_free)
    );
    bandgap_model #(.LSB(LSB), .CMP_NOISE(CMP_NOISE), .TAU_NS(TAU_NS)) one_step (
        .temp_c, .vdd, .vos(0.0), .trim(5'd17),
        .hold(1'b0), .tie(1'b0), .comp_en(1'b0), .comp_clk(1'b0), .cmp(), .vref(vref_next)
    );

    always #(PERIOD_NS / 2.0) if (clock_on) clk = !clk;

    function automatic outputs_t sample();
        return {trim, hold, tie, cc_off, park, comp_en, comp_clk, valid, eq};
    endfunction

    function automatic string show(input outputs_t value);
        return $sformatf("trim %b hold %b tie %b cc_off %b park %b comp_en %b comp_clk %b valid %b eq %b",
                         value.trim, value.hold, value.tie, value.cc_off, value.park, value.comp_en,
                         value.comp_clk, value.valid, value.eq);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.3f us, offset %+.4f LSB: %s", $realtime / 1000.0, offset_lsb, what);
        end
    endtask

    // The model keeps a trial bit only when the offset exceeds it, and a tie at a half-step boundary
    // is not kept, so the search returns the largest code below offset + 16.5 (in LSB).
    function automatic int expected_code(input real offset);
        int result;
        result = $rtoi($ceil(offset + 16.5)) - 1;
        return result < 0 ? 0 : result > 31 ? 31 : result;
    endfunction

    // every output at the n-th rising edge after rst_n's release, for a search that finds result
    function automatic outputs_t scheduled(input int n, input int result);
        outputs_t value;
        int       bit_number;

        if (n < SEARCH_EDGE) begin
            value.trim = 5'd16;
        end else if (n < CLOSE_EDGE) begin
            bit_number = BITS - 1 - (n - SEARCH_EDGE) / BIT_CYCLES;
            value.trim = ((result >> (bit_number + 1)) << (bit_number + 1)) | (1 << bit_number);
        end else begin
            value.trim = result;
        end

        value.hold     = n >= OPEN_EDGE && n < LOOP_EDGE;
        value.tie      = n >= TIE_EDGE && n < CLOSE_EDGE;
        value.cc_off   = n >= TIE_EDGE && n < LOOP_EDGE;
        value.park     = n < PARK_CYCLES || (n >= CLOSE_EDGE && n < LOOP_EDGE);
        value.comp_en  = value.tie;
        value.eq       = n >= SEARCH_EDGE && n < CLOSE_EDGE && (n - SEARCH_EDGE) % BIT_CYCLES == 0;
        value.comp_clk = n >= SEARCH_EDGE && n < CLOSE_EDGE && (n - SEARCH_EDGE) % BIT_CYCLES == BIT_CYCLES - 1;
        value.valid    = n >= VALID_EDGE;
        return value;
    endfunction

    // levels that must hold at every instant
    task automatic check_levels();
        check(!(tie === 1'b1 && hold !== 1'b1), "tie high with the loop closed");
        check(!(comp_en === 1'b1 && hold !== 1'b1), "comparator on with the loop closed");
        check(!(cc_off === 1'b1 && hold !== 1'b1), "Cc out with the loop closed");
        check(!(comp_clk === 1'b1 && !(tie === 1'b1 && comp_en === 1'b1)), "strobe while not tied and enabled");
        check(!(eq === 1'b1 && tie !== 1'b1), "eq outside the search");
        check(!(eq === 1'b1 && comp_clk === 1'b1), "strobe during eq");
        check(!(valid === 1'b1 && {hold, tie, cc_off, park, comp_en} !== 5'b0), "VALID with the loop not running");
    endtask

    // Outputs change on the same time step in any order, so the levels are read a picosecond later.
    always @(trim, hold, tie, cc_off, park, comp_en, comp_clk, valid, eq) begin
        if (stopped && rst_n === 1'b1)
            check(1'b0, $sformatf("outputs moved with the clock stopped: %s", show(sample())));
        #(SETTLE_NS);
        check_levels();
    end

    // order of the close, against the outputs of the previous edge
    task automatic check_close(input outputs_t now);
        if (now.tie && !last.tie)
            check(last.hold === 1'b1, "tie rose without a cycle of hold before it");
        if (last.hold && !now.hold) begin
            check(last.park === 1'b1, "loop closed without a cycle of park before it");
            check(now.park === 1'b0, "park did not fall with hold");
            check(now.cc_off === 1'b0, "Cc did not come back with hold");
            check(last.tie === 1'b0 && last.comp_en === 1'b0, "tie or comparator still on a cycle before the close");
        end
        if (closed)
            check(now.trim === last.trim, $sformatf("trim moved after the close, %0d to %0d", last.trim, now.trim));
        if (last.tie && !now.tie)
            closed = 1'b1;
    endtask

    // VREF after VALID: the closed loop at the code found, and the offset nulled within half a step
    task automatic check_vref();
        real step;

        step = vref_next - vref_free;
        if (step < 0.0)
            step = -step;
        check(step > 0.0, "the model's trim step is zero");
        check(vref - vref_found <= 0.5 * step && vref_found - vref <= 0.5 * step,
              $sformatf("VREF %.6f V after VALID, %.6f V at trim %0d", vref, vref_found, trim));
        if (offset_lsb + 16.5 > 0.0 && offset_lsb + 16.5 <= 32.0)
            check(vref - vref_free <= 0.5 * step * (1.0 + 1e-6) && vref_free - vref <= 0.5 * step * (1.0 + 1e-6),
                  $sformatf("VREF %.6f V after VALID, %.6f V offset-free", vref, vref_free));
    endtask

    task automatic check_edge();
        outputs_t now;
        outputs_t want;

        now  = sample();
        want = scheduled(edges, code);
        check(now === want, $sformatf("edge %0d: %s, expected %s", edges, show(now), show(want)));
        check_close(now);
        if (edges >= VALID_EDGE)
            check_vref();
        last = now;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            edges++;
            #1;
            check_edge();
        end
    end

    task automatic run_to(input int edge_number);
        while (edges < edge_number)
            @(posedge clk);
        #2;
    endtask

    task automatic assert_reset(input string when);
        rst_n = 1'b0;
        #(SETTLE_NS);
        check(sample() === RESET_VALUES, $sformatf("rst_n asserted %s, outputs %s", when, show(sample())));
    endtask

    // rst_n asserted where the bench stands (unless it is low already), held, then released between edges
    task automatic restart(input real offset);
        if (rst_n !== 1'b0)
            assert_reset("after the last calibration");
        offset_lsb = offset;
        vos        = offset * LSB;
        code       = expected_code(offset);
        edges      = 0;
        closed     = 1'b0;

        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1;
            check(sample() === RESET_VALUES, $sformatf("rst_n held low, outputs %s", show(sample())));
        end

        @(negedge clk);
        #(RELEASE_NS);
        last  = sample();
        rst_n = 1'b1;
        calibrations++;
    endtask

    task automatic stop_clock(input int cycles);
        outputs_t held;

        clock_on = 1'b0;
        stopped  = 1'b1;
        held     = sample();
        #(cycles * PERIOD_NS);
        check(sample() === held, $sformatf("outputs after %0d us stopped: %s, were %s", cycles, show(sample()), show(held)));
        stopped  = 1'b0;
        clock_on = 1'b1;
    endtask

    task automatic finish_calibration();
        run_to(VALID_EDGE + AFTER_CYCLES);
        check(trim === code, $sformatf("code %0d, expected %0d", trim, code));
        check(valid === 1'b1, "no VALID");
    endtask

    task automatic calibrate(input real offset);
        restart(offset);
        finish_calibration();
    endtask

    // the clock stops after the given edge and restarts
    task automatic calibrate_with_stop(input real offset, input int edge_number, input int cycles);
        restart(offset);
        run_to(edge_number);
        stop_clock(cycles);
        finish_calibration();
    endtask

    // rst_n asserted between edges, with the clock running or stopped; the next calibration releases it
    task automatic interrupt(input real offset, input int edge_number, input bit clock_stopped);
        restart(offset);
        run_to(edge_number);
        #(INTERRUPT_NS);
        if (clock_stopped) begin
            clock_on = 1'b0;
            assert_reset($sformatf("after edge %0d with the clock stopped", edge_number));
            #(20 * PERIOD_NS);
            check(sample() === RESET_VALUES, $sformatf("rst_n held with the clock stopped, outputs %s", show(sample())));
            clock_on = 1'b1;
        end else begin
            assert_reset($sformatf("after edge %0d", edge_number));
        end
    endtask

    initial begin
        static real uneven[4] = '{0.37, 1.21, 0.83, 0.59};
        real        offset;

        // An assignment here, not at the declaration, so that time zero sees a falling edge of rst_n.
        rst_n = 1'b0;
        #(SETTLE_NS);
        check(sample() === RESET_VALUES, $sformatf("at time zero, outputs %s", show(sample())));

        // across and beyond the DAC's range
        offset = -24.3;
        for (int i = 0; offset < 24.5; i++) begin
            calibrate(offset);
            offset += uneven[i % 4];
        end

        // each half-step boundary, and a 64th of a step to either side
        for (int k = 0; k <= 32; k++) begin
            calibrate(k - 16.5 - 1.0 / 64.0);
            calibrate(k - 16.5);
            calibrate(k - 16.5 + 1.0 / 64.0);
        end

        // right after a full-scale decision of the other sign
        calibrate(24.0);
        calibrate(-0.5);
        calibrate(-24.0);
        calibrate(0.5);
        calibrate(15.5);
        calibrate(-15.5);
        calibrate(-0.5 + 1.0 / 64.0);
        calibrate(0.5 - 1.0 / 64.0);

        // rst_n in the search (strobe and eq high), in the close and in the run, clock running
        interrupt(9.7, SEARCH_EDGE + 2 * BIT_CYCLES + BIT_CYCLES - 1, 1'b0);
        calibrate(-9.7);
        interrupt(-3.2, SEARCH_EDGE + 2 * BIT_CYCLES, 1'b0);
        calibrate(3.2);
        interrupt(14.1, CLOSE_EDGE + 1, 1'b0);
        calibrate(-14.1);
        interrupt(-6.6, VALID_EDGE - 3, 1'b0);
        calibrate(6.6);

        // rst_n with the clock stopped in the search
        interrupt(11.3, SEARCH_EDGE + 3 * BIT_CYCLES + 2, 1'b1);
        calibrate(-11.3);

        // the clock stopped in the search, in the close and before VALID
        calibrate_with_stop(5.4, SEARCH_EDGE + BIT_CYCLES - 1, 37);
        calibrate_with_stop(-7.9, SEARCH_EDGE + 2 * BIT_CYCLES + 3, 50);
        calibrate_with_stop(12.8, CLOSE_EDGE + 1, 23);
        calibrate_with_stop(-13.4, VALID_EDGE - 6, 41);
        calibrate_with_stop(0.2, OPEN_EDGE - 1, 19);

        $display("cal_sar_tb: %0d calibrations, %0d checks", calibrations, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "still running after %.0f ms of simulated time", WATCHDOG_NS / 1.0e6);
    end

endmodule
