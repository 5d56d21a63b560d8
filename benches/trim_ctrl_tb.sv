// Trim controller testbench

`timescale 1ns / 1ps

module trim_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       cmp_below = 1'b0;
    logic [4:0] fuse = 5'd0;
    logic [4:0] dac_code;
    logic       strobe;
    logic       test_en;
    logic [4:0] trim_code;
    logic       trim_done;
    logic       trim_err;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer flip = 0;
    integer strobes = 0;
    integer cycles = 0;
    integer steady_edges = 0;
    integer short_holds = 0;
    logic [4:0] held_code = 5'd0;
    bit         use_model = 1'b0;
    real        model_frequency = 6.85e9;
    real        model_s11_db;
    real        model_gain_db;
    real        model_noise_figure_db;
    logic       model_below;

    trim_ctrl dut (.*);

    // Real-number model of the analog core, on the corner table named by +parameters
    bedside_balun_model model (
        .frequency(model_frequency), .code(dac_code), .s11_db(model_s11_db), .gain_db(model_gain_db),
        .noise_figure_db(model_noise_figure_db), .replica_below(model_below)
    );

    always #50 clk = ~clk;

    // Count the rising clock edges that have seen the present DAC code
    always @(posedge clk) begin
        if (dac_code == held_code) steady_edges = steady_edges + 1;
        else steady_edges = 1;
        held_code = dac_code;
    end

    // Comparator model: decides at the strobe's rising edge and holds, like the SR latch
    always @(posedge strobe) begin
        strobes = strobes + 1;
        if (steady_edges < 3) begin
            short_holds = short_holds + 1;
            $display("FAIL: strobe after the code held for %0d rising edges", steady_edges);
        end
        #20 cmp_below = use_model ? model_below : ($signed({1'b0, dac_code}) <= flip);
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL: %s", message);
        end
    endtask

    task automatic count_unknown(input string when);
        if ((^{dac_code, strobe, test_en, trim_code, trim_done, trim_err}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL: unknown output %s", when);
        end
    endtask

    // Run one conversion with the flip after code flip_code (-1: code 0 already reads above)
    task automatic convert(input integer flip_code);
        integer expected_code;
        bit expected_err;
        flip = flip_code;
        strobes = 0;
        cycles = 0;
        expected_err = (flip_code < 0) || (flip_code >= 31);
        expected_code = (flip_code < 0) ? 0 : (flip_code > 31 ? 31 : flip_code);
        @(negedge clk) test_mode = 1'b1;
        while (!trim_done && cycles < 60) begin
            @(posedge clk);
            cycles = cycles + 1;
            #1;
        end
        check(trim_done, $sformatf("flip %0d: TRIM_DONE never rose", flip_code));
        check(cycles == (flip_code >= 31 ? 22 : 25), $sformatf("flip %0d: done after %0d cycles", flip_code, cycles));
        check(strobes == (flip_code >= 31 ? 5 : 6), $sformatf("flip %0d: %0d strobes", flip_code, strobes));
        check(trim_code == expected_code, $sformatf("flip %0d: code %0d, expected %0d",
                                                    flip_code, trim_code, expected_code));
        check(trim_err == expected_err, $sformatf("flip %0d: TRIM_ERR %0b, expected %0b",
                                                  flip_code, trim_err, expected_err));
        check(dac_code == trim_code, $sformatf("flip %0d: DAC holds %0d after the search", flip_code, dac_code));
        count_unknown($sformatf("after conversion with flip %0d", flip_code));
        @(negedge clk) test_mode = 1'b0;
        #1;
        check(dac_code == fuse, $sformatf("flip %0d: DAC not on FUSE after test mode", flip_code));
        check(!strobe && !test_en, "strobe or test enable left high after test mode");
        @(negedge clk);
    endtask

    // Flip of the model's comparator: the largest code whose replica reads below the reference
    function automatic integer model_flip();
        model_flip = -1;
        for (integer code = 0; code < 32; code = code + 1)
            if (model.replica_current[code] < model.reference_current) model_flip = code;
    endfunction

    initial begin
        // Outputs with reset never asserted: the fused code must reach the DAC
        fuse = 5'd19;
        rst_n = 1'b1;
        #1;
        check(dac_code == 5'd19, "DAC does not follow FUSE without a reset");
        check(strobe === 1'b0 && test_en === 1'b0, "strobe or test enable not low without a reset");
        if ((^{dac_code, strobe, test_en}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL: unknown DAC, strobe or test enable without a reset");
        end

        // Reset, then every output must be known
        rst_n = 1'b0;
        #120;
        count_unknown("during reset");
        rst_n = 1'b1;
        @(negedge clk);
        count_unknown("after reset");

        // Flip at both ends of the range, beyond it, and across the middle
        if ($test$plusargs("cases")) begin
            for (integer code = -1; code <= 32; code = code + 1) begin
                $display("conversion with flip after code %0d", code);
                convert(code);
            end

            // FUSE acts combinationally outside test mode
            fuse = 5'd7;
            #1;
            check(dac_code == 5'd7, "DAC does not follow a new FUSE");
        end

        // Conversion against the model's comparator, at the corner of its table
        use_model = 1'b1;
        $display("conversion against the model, flip after code %0d", model_flip());
        convert(model_flip());
        $display("controller code against the model: %0d", trim_code);

        failures = failures + short_holds;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
