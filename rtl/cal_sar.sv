`timescale 1ns/1ps

// Nulls the offset of the bandgap error amplifier at every power-up.
// After reset the loop runs uncalibrated for 6 cycles, then SW_HOLD opens, both amplifier inputs are
// tied together and a 5-bit binary search sets trim from the comparator (6 cycles a bit, MSB first,
// with the first stage equalized for the first cycle of each trial).
// The output is then parked at the replica of VG for a cycle, the loop is closed, and valid rises
// 40 cycles later.
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       hold,
    output logic       tie,
    output logic       cc_off,
    output logic       park,
    output logic       comp_en,
    output logic       comp_clk,
    output logic       valid,
    output logic       eq
);

    typedef enum logic [2:0] {
        WAIT   = 3'd0,
        HOLD   = 3'd1,
        SEARCH = 3'd2,
        CLOSE  = 3'd3,
        RUN    = 3'd4
    } state_t;

    localparam logic [4:0] TRIM_MID    = 5'd16;
    localparam logic [5:0] STROBE      = 6'd4;
    localparam logic [5:0] DECIDE      = 6'd5;

    // VG settles within 4 us of the park's release, so the wait is short. After a full-scale correction
    // VREF's own node needs about 35 us to come within 1 mV (ff with slow passives, 125 C), which is 40
    // cycles of a clock 10 % fast. VALID then comes 80 cycles after the release, before 100 us on a clock
    // 10 % slow.
    localparam logic [5:0] WAIT_LAST   = 6'd5;
    localparam logic [5:0] RUN_LAST    = 6'd39;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;

    // Only count[0] moves on the first edge after rst_n is released, so a release close to a
    // clock edge can't leave the state machine split between two states.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= TRIM_MID;
            hold      <= 1'b0;
            tie       <= 1'b0;
            cc_off    <= 1'b0;
            park      <= 1'b1;
            comp_en   <= 1'b0;
            comp_clk  <= 1'b0;
            valid     <= 1'b0;
            eq        <= 1'b0;
        end else begin
            case (state)

                // uncalibrated loop
                WAIT: begin
                    count <= count + 6'd1;
                    if (count == 6'd1)
                        park <= 1'b0;
                    if (count == WAIT_LAST) begin
                        state <= HOLD;
                        count <= '0;
                        hold  <= 1'b1;
                    end
                end

                // open the loop
                HOLD: begin
                    count <= count + 6'd1;
                    if (count == 6'd0) begin
                        tie     <= 1'b1;
                        cc_off  <= 1'b1;
                        comp_en <= 1'b1;
                    end else begin
                        state     <= SEARCH;
                        count     <= '0;
                        bit_index <= 3'd4;
                        trim      <= TRIM_MID;
                        eq        <= 1'b1;
                    end
                end

                // One bit: trial code with eq, four settling cycles, one strobe cycle. The first stage's
                // output settles with a time constant of 0.46 to 0.68 us over the corners.
                SEARCH: begin
                    count <= count + 6'd1;
                    if (count == 6'd0)
                        eq <= 1'b0;
                    if (count == STROBE)
                        comp_clk <= 1'b1;
                    if (count == DECIDE) begin
                        comp_clk        <= 1'b0;
                        count           <= '0;
                        trim[bit_index] <= cmp;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                            eq                     <= 1'b1;
                        end else begin
                            state   <= CLOSE;
                            park    <= 1'b1;
                            tie     <= 1'b0;
                            comp_en <= 1'b0;
                        end
                    end
                end

                // One cycle brings the parked output to the replica of VG, then Cc, SW_HOLD and park
                // change on one edge, so the loop closes with the output where VG already is.
                CLOSE: begin
                    count <= count + 6'd1;
                    if (count == 6'd1) begin
                        state  <= RUN;
                        count  <= '0;
                        hold   <= 1'b0;
                        park   <= 1'b0;
                        cc_off <= 1'b0;
                    end
                end

                RUN: begin
                    if (!valid) begin
                        count <= count + 6'd1;
                        if (count == RUN_LAST)
                            valid <= 1'b1;
                    end
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
