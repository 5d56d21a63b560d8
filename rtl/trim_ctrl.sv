// Trim controller

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_mode,
    input  logic       cmp_below,
    input  logic [4:0] fuse,
    output logic [4:0] dac_code,
    output logic       strobe,
    output logic       test_en,
    output logic [4:0] trim_code,
    output logic       trim_done,
    output logic       trim_err
);

    typedef enum logic [2:0] {
        IDLE,
        SET_BIT,
        STROBE_BIT,
        SET_CHECK,
        STROBE_CHECK,
        DONE
    } state_t;

    // Hold each trial's code for three whole cycles before its strobe, so the bias node
    // settles to well under a tenth of a step after the most significant bit's change
    localparam logic [1:0] SETTLE_CYCLES = 2'd3;

    // Whole cycles from the release of the clears to the first trial, synchroniser included,
    // so that the bias has woken from power-down (at most 2 us) before the MSB's code is applied
    localparam logic [4:0] WAKE_CYCLES = 5'd21;

    state_t     state;
    logic       enable;
    logic [1:0] release_q;
    logic       running;
    logic [4:0] wake_count;
    logic [1:0] wait_count;
    logic [2:0] bit_index;
    logic [4:0] result;
    logic [4:0] trial;
    logic [4:0] kept;
    logic [4:0] check_code;
    logic [4:0] search_code;
    logic       strobe_q;

    // RST_N low, TEST_MODE low and PD high each clear the search at once, with or without TRIM_CLK
    assign enable = rst_n & test_mode & ~pd;

    // Release synchroniser: the clear passes at once, its release only on a rising edge
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) release_q <= 2'b00;
        else         release_q <= {release_q[0], 1'b1};
    end
    assign running = release_q[1];

    assign trial = result | (5'd1 << bit_index);
    assign kept  = cmp_below ? trial : result;

    // Check the flip above the result, or code 0 itself when every bit was cleared
    always_comb begin
        if (kept == 5'd0)       check_code = 5'd0;
        else if (kept == 5'd31) check_code = 5'd31;
        else                    check_code = kept + 5'd1;
    end

    // Search sequence
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            state       <= IDLE;
            wake_count  <= 5'd0;
            wait_count  <= 2'd0;
            bit_index   <= 3'd4;
            result      <= 5'd0;
            search_code <= 5'd0;
            strobe_q    <= 1'b0;
            trim_code   <= 5'd0;
            trim_done   <= 1'b0;
            trim_err    <= 1'b0;
        end else begin
            case (state)
                // The synchroniser's two cycles count inside the wait
                IDLE: begin
                    result    <= 5'd0;
                    bit_index <= 3'd4;
                    if (wake_count == WAKE_CYCLES - 5'd2) begin
                        wake_count  <= 5'd0;
                        search_code <= 5'b10000;
                        state       <= SET_BIT;
                    end else begin
                        wake_count <= wake_count + 5'd1;
                    end
                end

                SET_BIT: begin
                    if (wait_count == SETTLE_CYCLES - 2'd1) begin
                        wait_count <= 2'd0;
                        strobe_q   <= 1'b1;
                        state      <= STROBE_BIT;
                    end else begin
                        wait_count <= wait_count + 2'd1;
                    end
                end

                STROBE_BIT: begin
                    strobe_q <= 1'b0;
                    result <= kept;
                    if (bit_index == 3'd0) begin
                        search_code <= check_code;
                        state       <= SET_CHECK;
                    end else begin
                        search_code <= kept | (5'd1 << (bit_index - 3'd1));
                        bit_index   <= bit_index - 3'd1;
                        state       <= SET_BIT;
                    end
                end

                // Code 31 reading below has no flip in range, so it is flagged without a check strobe
                SET_CHECK: begin
                    if (result == 5'd31) begin
                        search_code <= result;
                        trim_code   <= result;
                        trim_err    <= 1'b1;
                        trim_done   <= 1'b1;
                        state       <= DONE;
                    end else if (wait_count == SETTLE_CYCLES - 2'd1) begin
                        wait_count <= 2'd0;
                        strobe_q   <= 1'b1;
                        state      <= STROBE_CHECK;
                    end else begin
                        wait_count <= wait_count + 2'd1;
                    end
                end

                STROBE_CHECK: begin
                    strobe_q    <= 1'b0;
                    search_code <= result;
                    trim_code   <= result;
                    trim_err    <= (result == 5'd0) ? !cmp_below : cmp_below;
                    trim_done   <= 1'b1;
                    state       <= DONE;
                end

                // Held until a clear
                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

    // TEST_EN is off under any clear, so power-down turns off the comparator and the replica's cascode
    assign test_en = enable;
    assign strobe  = strobe_q;

    // Fused code whenever test mode is low, with no reset needed
    assign dac_code = test_mode ? search_code : fuse;

endmodule
