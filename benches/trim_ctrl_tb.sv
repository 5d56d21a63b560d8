// Trim controller testbench

`timescale 1ns / 1ps

module trim_ctrl_tb;

    // Rising edges from the release of the clears to TRIM_DONE: the wake-up wait, the start,
    // five bits and the check strobe, each bit and the check held SETTLE cycles and strobed
    localparam integer WAKE = 21;
    localparam integer SETTLE = 3;
    localparam integer DONE_EDGES = WAKE + 1 + 6 * (SETTLE + 1);
    localparam integer DONE_EDGES_TOP = DONE_EDGES - SETTLE;
    localparam integer HOLD_EDGES = DONE_EDGES;
    localparam integer SHOWN_FAILURES = 200;

    localparam integer BY_TEST_MODE = 0;
    localparam integer BY_PD = 1;
    localparam integer BY_RST_N = 2;

    // The tester's inputs are unknown until the supply is up
    logic       clk = 1'b0;
    bit         clock_on = 1'b1;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic       test_mode = 1'bx;
    logic       cmp_below = 1'b0;
    logic [4:0] fuse = 5'bx;
    logic [4:0] dac_code;
    logic       strobe;
    logic       test_en;
    logic [4:0] trim_code;
    logic       trim_done;
    logic       trim_err;

    // A second controller powers up in test mode with RST_N low, so RST_N alone must set its outputs
    logic       powerup_rst_n = 1'bx;
    logic [4:0] powerup_dac_code;
    logic       powerup_strobe;
    logic       powerup_test_en;
    logic [4:0] powerup_trim_code;
    logic       powerup_trim_done;
    logic       powerup_trim_err;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer flip = 0;
    bit     lie = 1'b0;
    integer strobes = 0;
    integer steady_edges = 0;
    logic [4:0] held_code = 5'd0;
    bit         use_model = 1'b0;
    bit         watch_stale = 1'b0;
    real        model_frequency = 6.85e9;
    real        model_s11_db;
    real        model_gain_db;
    real        model_noise_figure_db;
    logic       model_below;

    // The sequence the controller must run, worked out by the bench from the comparator's answers
    logic [4:0] expected_codes [1:6];
    integer     expected_strobes;
    integer     expected_edges;
    logic [4:0] expected_code;
    bit         expected_err;

    trim_ctrl dut (.*);

    trim_ctrl powerup (
        .clk(clk), .rst_n(powerup_rst_n), .pd(1'b0), .test_mode(1'b1), .cmp_below(1'b0), .fuse(5'd0),
        .dac_code(powerup_dac_code), .strobe(powerup_strobe), .test_en(powerup_test_en),
        .trim_code(powerup_trim_code), .trim_done(powerup_trim_done), .trim_err(powerup_trim_err)
    );

    // Real-number model of the analog core, on the corner table named by +parameters
    bedside_balun_model model (
        .frequency(model_frequency), .code(dac_code), .low_power(1'b0), .s11_db(model_s11_db), .gain_db(model_gain_db),
        .noise_figure_db(model_noise_figure_db), .replica_below(model_below)
    );

    // TRIM_CLK at 10 MHz, held low while stopped
    initial forever #50 clk = clock_on ? ~clk : 1'b0;

    // Count the rising clock edges that have seen the present DAC code
    always @(posedge clk) begin
        if (dac_code == held_code) steady_edges = steady_edges + 1;
        else steady_edges = 1;
        held_code = dac_code;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= SHOWN_FAILURES) $display("FAIL: %s", message);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) fail(message);
    endtask

    // Comparator's answer at a code, the check strobe (the sixth) inverted when lying
    function automatic bit below_at(input integer index, input logic [4:0] code);
        bit below;
        if (use_model) below = model.replica_current[code] < model.reference_current;
        else below = $signed({1'b0, code}) <= flip;
        below_at = below ^ (lie && index == 6);
    endfunction

    // Comparator model: decides at the strobe's rising edge and holds, like the SR latch
    always @(posedge strobe) begin : comparator
        integer index;
        bit below;
        strobes = strobes + 1;
        index = strobes;
        if (steady_edges < SETTLE)
            fail($sformatf("strobe after the code held for %0d rising edges", steady_edges));
        if (index > expected_strobes)
            fail($sformatf("strobe %0d at code %0d, beyond the sequence's %0d", index, dac_code, expected_strobes));
        else if (dac_code !== expected_codes[index])
            fail($sformatf("strobe %0d at code %0d, expected %0d", index, dac_code, expected_codes[index]));
        below = use_model ? model_below ^ (lie && index == 6) : below_at(index, dac_code);
        #20 cmp_below = below;
    end

    always @(posedge trim_done) if (watch_stale) fail("TRIM_DONE rose over the stale code");

    task automatic count_unknown(input string when);
        if ((^{dac_code, strobe, test_en, trim_code, trim_done, trim_err}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL: unknown output %s", when);
        end
    endtask

    task automatic count_unknown_powerup(input string when);
        if ((^{powerup_dac_code, powerup_strobe, powerup_test_en, powerup_trim_code, powerup_trim_done,
               powerup_trim_err}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL: unknown output of the controller powered up in reset %s", when);
        end
    endtask

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    // Nothing running, nothing found, no code shown, the DAC on FUSE outside test mode
    task automatic check_idle(input string when, input logic enabled);
        check(trim_done === 1'b0, {when, ": TRIM_DONE not low"});
        check(trim_err === 1'b0, {when, ": TRIM_ERR not low"});
        check(strobe === 1'b0, {when, ": strobe not low"});
        check(test_en === enabled, {when, enabled ? ": test enable not high" : ": test enable not low"});
        check(trim_code === 5'd0, {when, ": TRIM_CODE not cleared"});
        if (test_mode === 1'b0) check(dac_code === fuse, {when, ": DAC not on FUSE"});
        count_unknown(when);
    endtask

    // Under a clear
    task automatic check_clean(input string when);
        check_idle(when, 1'b0);
    endtask

    // Released in test mode but not yet clocked: waiting, with test enable high
    task automatic check_waiting(input string when);
        check_idle(when, 1'b1);
    endtask

    // Work out the search for a flip after code flip_code (-1: code 0 already reads above)
    task automatic plan(input integer flip_code, input bit lie_at_check);
        logic [4:0] result;
        logic [4:0] trial;
        flip = flip_code;
        lie = lie_at_check;
        strobes = 0;
        result = 5'd0;
        for (integer index = 1; index <= 5; index = index + 1) begin
            trial = result | (5'd1 << (5 - index));
            expected_codes[index] = trial;
            if (below_at(index, trial)) result = trial;
        end
        expected_code = result;
        if (result == 5'd31) begin
            expected_codes[6] = 5'bx;
            expected_strobes = 5;
            expected_edges = DONE_EDGES_TOP;
            expected_err = 1'b1;
        end else begin
            expected_codes[6] = (result == 5'd0) ? 5'd0 : result + 5'd1;
            expected_strobes = 6;
            expected_edges = DONE_EDGES;
            expected_err = (result == 5'd0) ? !below_at(6, 5'd0) : below_at(6, result + 5'd1);
        end
    endtask

    // Clock one conversion from the release of the clears, then well past TRIM_DONE
    task automatic convert(input string name);
        integer edges;
        edges = 0;
        while (trim_done !== 1'b1 && edges < DONE_EDGES + 10) begin
            tick();
            edges = edges + 1;
            if (edges == WAKE)
                check(dac_code !== expected_codes[1], $sformatf("%s: first trial's code before edge %0d", name, WAKE + 1));
            if (edges == WAKE + 1)
                check(dac_code === expected_codes[1], $sformatf("%s: first trial's code not set at edge %0d", name, WAKE + 1));
            if (trim_done !== 1'b1)
                check(trim_err === 1'b0 && trim_code === 5'd0,
                      $sformatf("%s: TRIM_ERR or TRIM_CODE set before TRIM_DONE, edge %0d", name, edges));
            count_unknown($sformatf("%s, edge %0d", name, edges));
        end
        check(trim_done === 1'b1, $sformatf("%s: TRIM_DONE never rose", name));
        check(edges == expected_edges, $sformatf("%s: done after %0d edges, expected %0d", name, edges, expected_edges));
        check(strobes == expected_strobes, $sformatf("%s: %0d strobes, expected %0d", name, strobes, expected_strobes));
        check(trim_code === expected_code, $sformatf("%s: code %0d, expected %0d", name, trim_code, expected_code));
        check(trim_err === expected_err, $sformatf("%s: TRIM_ERR %0b, expected %0b", name, trim_err, expected_err));
        check(dac_code === trim_code, $sformatf("%s: DAC holds %0d after the search", name, dac_code));
        check(test_en === 1'b1, $sformatf("%s: test enable low after the search", name));

        // Every output holds and no strobe comes
        for (integer hold = 1; hold <= HOLD_EDGES; hold = hold + 1) begin
            tick();
            check(trim_done === 1'b1 && trim_code === expected_code && trim_err === expected_err &&
                  dac_code === expected_code && strobe === 1'b0 && strobes == expected_strobes,
                  $sformatf("%s: result moved %0d edges after TRIM_DONE", name, hold));
        end
        count_unknown({name, ", after the search"});
    endtask

    // Read, fuse and leave test mode, with TRIM_CLK running
    task automatic leave_test_mode(input string name);
        fuse = trim_code;
        @(negedge clk) test_mode = 1'b0;
        #1;
        check_clean({name, ", TEST_MODE low"});
    endtask

    // The datasheet's order once PD is low and LP static: RST_N pulse, TEST_MODE high, convert, read, fuse, TEST_MODE low
    task automatic trim_part(input string name);
        @(negedge clk) rst_n = 1'b0;
        #20;
        check_clean({name, ", RST_N low"});
        rst_n = 1'b1;
        @(negedge clk) test_mode = 1'b1;
        convert(name);
        leave_test_mode(name);
    endtask

    function automatic string clear_name(input integer which);
        case (which)
            BY_TEST_MODE: clear_name = "TEST_MODE low";
            BY_PD:        clear_name = "PD high";
            default:      clear_name = "RST_N low";
        endcase
    endfunction

    task automatic set_clear(input integer which, input bit asserted);
        case (which)
            BY_TEST_MODE: test_mode = !asserted;
            BY_PD:        pd = asserted;
            default:      rst_n = !asserted;
        endcase
    endtask

    // Clear a conversion after k rising edges, then release the clear and check a fresh conversion
    task automatic interrupt(input integer which, input integer k, input bit stopped);
        string name;
        name = $sformatf("%s after %0d edges, TRIM_CLK %s", clear_name(which), k, stopped ? "stopped" : "running");
        fuse = 5'(3 * k + 5);
        plan((13 * k) % 34 - 1, 1'b0);
        @(negedge clk) test_mode = 1'b1;
        if (stopped) begin
            repeat (k) tick();
            clock_on = 1'b0;
            #100;
        end else if (k == 0) begin
            #25;
        end else begin
            repeat (k) tick();
            #(9 + 20 * (k % 5));
        end

        set_clear(which, 1'b1);
        #1;
        check_clean({name, ", at once"});
        if (stopped) begin
            #99;
            check_clean({name, ", held"});
        end else begin
            repeat (3) begin
                tick();
                check_clean({name, ", held across an edge"});
            end
            @(negedge clk);
        end

        plan((7 * k + 9) % 34 - 1, 1'b0);
        set_clear(which, 1'b0);
        if (stopped) begin
            #1;
            check_waiting({name, ", released"});
            #100;
            check_waiting({name, ", released and waiting"});
            clock_on = 1'b1;
        end
        convert({name, ", afresh"});
        leave_test_mode(name);
    endtask

    // After a good trim, TEST_MODE falls and rises again with TRIM_CLK stopped
    task automatic stale_code();
        plan(12, 1'b0);
        @(negedge clk) test_mode = 1'b1;
        convert("stale code, first trim");
        clock_on = 1'b0;
        #100;
        watch_stale = 1'b1;
        test_mode = 1'b0;
        #1;
        check_clean("stale code, TEST_MODE low with TRIM_CLK stopped");
        #99;
        test_mode = 1'b1;
        #1;
        check_waiting("stale code, TEST_MODE high again with TRIM_CLK stopped");
        #300;
        check_waiting("stale code, waiting for TRIM_CLK");
        watch_stale = 1'b0;
        plan(25, 1'b0);
        clock_on = 1'b1;
        convert("stale code, afresh");
        leave_test_mode("stale code");
    endtask

    // Flip of the model's comparator: the largest code whose replica reads below the reference
    function automatic integer model_flip();
        model_flip = -1;
        for (integer code = 0; code < 32; code = code + 1)
            if (model.replica_current[code] < model.reference_current) model_flip = code;
    endfunction

    initial begin
        // Supply with PD low, TEST_MODE low and RST_N never pulsed (LP does not reach the controller);
        // the second controller in RST_N
        #1;
        pd = 1'b0;
        test_mode = 1'b0;
        rst_n = 1'b1;
        fuse = 5'd19;
        powerup_rst_n = 1'b0;
        #1;
        check(dac_code === 5'd19, "DAC does not follow FUSE without a reset");
        check_clean("at power-up without a reset");
        count_unknown_powerup("at power-up");
        repeat (3) begin
            tick();
            check_clean("clocked without a reset");
            count_unknown_powerup("clocked in reset");
        end

        // RST_N pulse; the second controller then runs a conversion, its comparator always above
        @(negedge clk) rst_n = 1'b0;
        powerup_rst_n = 1'b1;
        #1;
        check_clean("with RST_N low");
        tick();
        check_clean("with RST_N low across an edge");
        @(negedge clk) rst_n = 1'b1;
        #1;
        check_clean("after RST_N");

        // Outside test mode the DAC follows FUSE, also in power-down
        fuse = 5'd7;
        #1;
        check(dac_code === 5'd7, "DAC does not follow a new FUSE");
        pd = 1'b1;
        fuse = 5'd12;
        #1;
        check(dac_code === 5'd12, "DAC does not follow FUSE in power-down");
        check_clean("in power-down outside test mode");
        pd = 1'b0;

        if ($test$plusargs("cases")) begin
            // Flip at both ends of the range, beyond it, and across the middle
            $display("conversions with the flip after each code from -1 to 32");
            for (integer code = -1; code <= 32; code = code + 1) begin
                plan(code, 1'b0);
                trim_part($sformatf("flip %0d", code));
            end

            // A check strobe that reads below although the search flipped must raise TRIM_ERR
            $display("conversions whose check strobe disagrees with the search, flip 0 to 30");
            for (integer code = 0; code <= 30; code = code + 1) begin
                plan(code, 1'b1);
                check(expected_err, $sformatf("flip %0d: a disagreeing check expects no TRIM_ERR", code));
                trim_part($sformatf("flip %0d, disagreeing check", code));
            end

            // Each clear at every edge of a conversion and after it
            for (integer which = BY_TEST_MODE; which <= BY_RST_N; which = which + 1)
                for (integer stopped = 0; stopped <= 1; stopped = stopped + 1) begin
                    $display("%s at every edge of a conversion, TRIM_CLK %s", clear_name(which),
                             stopped ? "stopped" : "running");
                    for (integer k = 0; k <= DONE_EDGES; k = k + 1) interrupt(which, k, stopped);
                end

            $display("TEST_MODE low and high again after a trim, TRIM_CLK stopped");
            stale_code();
        end

        // Conversion against the model's comparator, at the corner of its table
        use_model = 1'b1;
        $display("conversion against the model, flip after code %0d", model_flip());
        plan(model_flip(), 1'b0);
        trim_part("model");
        $display("controller code against the model: %0d", fuse);

        // The controller powered up in reset found code 0 reading above
        count_unknown_powerup("at the end");
        check(powerup_trim_done === 1'b1 && powerup_trim_err === 1'b1 && powerup_trim_code === 5'd0,
              "controller powered up in reset did not flag code 0 reading above");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
