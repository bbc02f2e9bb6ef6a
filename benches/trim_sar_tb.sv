// Trim search testbench around the model
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam realtime CLOCK_PERIOD = 1000ns;
    localparam int SETTLE_CYCLES = 5;
    localparam int SEARCH_CYCLES = 40;
    localparam int WAKE_CYCLES = 25;
    // Two synchroniser stages and the edge that acts on them
    localparam int PD_LATENCY = 3;
    localparam real VTRIM_NOMINAL = 1.8;

    // Model settling residual allowed when two codes are compared, in volts
    localparam real LEVEL_TOLERANCE = 20e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic [4:0] trim;
    logic       trim_half;
    logic       cmp_clk;
    logic       done;
    logic       cmp;

    real vin = 3.3;
    real vref = 1.2;
    real vtrim = VTRIM_NOMINAL;
    real iload = 200e-6;
    real vout;

    int checks = 0;
    int failures = 0;

    trim_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .cmp      (cmp),
        .load     (load),
        .pd       (pd),
        .code_in  (code_in),
        .trim     (trim),
        .trim_half(trim_half),
        .cmp_clk  (cmp_clk),
        .done     (done)
    );

    ldo_model model (
        .vin      (vin),
        .vref     (vref),
        .vtrim    (vtrim),
        .iload    (iload),
        .trim     (trim),
        .trim_half(trim_half),
        .cmp_clk  (cmp_clk),
        .pd       (pd),
        .vout     (vout),
        .iin      (),
        .cmp      (cmp)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Record each check
    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.1f us: %s", $realtime / 1us, what);
        end
    endtask

    // Watch the comparator clock and the settling before each decision
    realtime last_rise = 0;
    realtime last_code_change = 0;
    int decisions = 0;

    always @(posedge clk) last_rise = $realtime;

    always @(trim or trim_half) last_code_change = $realtime;

    always @(cmp_clk) begin
        if (rst_n && !$isunknown(cmp_clk))
            check($realtime == last_rise, "cmp_clk changed away from a clock edge");
    end

    always @(posedge cmp_clk) begin
        decisions++;
        check(trim_half === 1'b1, "comparator clocked with TRIM_HALF low");
        check($realtime - last_code_change >= SETTLE_CYCLES * CLOCK_PERIOD,
              $sformatf("comparator clocked %0.1f us after the code changed",
                        ($realtime - last_code_change) / 1us));
    end

    // Output of the regulator at one code, settled
    task automatic level_at(input logic [4:0] code, output real level);
        @(negedge clk);
        code_in = code;
        load = 1'b1;
        repeat (20) @(negedge clk);
        level = vout;
    endtask

    // Run one search from a start pulse, with load already low
    task automatic search_now(output logic [4:0] found);
        int cycles;
        decisions = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        check(done === 1'b1, $sformatf("no done within %0d cycles", SEARCH_CYCLES));
        check(decisions == 5, $sformatf("%0d comparator clocks in the search", decisions));
        check(trim_half === 1'b0, "TRIM_HALF still high after done");
        found = trim;

        // Hold the code over further clocks
        repeat (10) @(negedge clk);
        check(trim === found && done === 1'b1, "code or done moved after the search");
    endtask

    // Run one search after load falls
    task automatic run_search(output logic [4:0] found);
        @(negedge clk);
        load = 1'b0;
        repeat (20) @(negedge clk);
        search_now(found);
    endtask

    // Check that no code lies nearer VTRIM than the one found
    task automatic check_nearest(input logic [4:0] found, input string what, output real at_code);
        real below, above;
        level_at(found, at_code);
        if (found > 0) begin
            level_at(found - 5'd1, below);
            check(at_code - vtrim <= vtrim - below + LEVEL_TOLERANCE,
                  $sformatf("%s: code %0d is farther than code %0d", what, found, found - 1));
        end
        if (found < 31) begin
            level_at(found + 5'd1, above);
            check(vtrim - at_code <= above - vtrim + LEVEL_TOLERANCE,
                  $sformatf("%s: code %0d is farther than code %0d", what, found, found + 1));
        end
    endtask

    // Pulse start and check that no search follows
    task automatic start_ignored(input logic [4:0] held, input string when);
        decisions = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (SEARCH_CYCLES) @(negedge clk);
        check(decisions == 0, $sformatf("%0d comparator clocks after a start %s", decisions, when));
        check(trim === held && trim_half === 1'b0 && done === 1'b1,
              $sformatf("TRIM, TRIM_HALF or done moved after a start %s", when));
    endtask

    // Power down long enough to discharge VOUT
    task automatic power_down();
        pd = 1'b1;
        repeat (60) @(negedge clk);
        check(cmp === 1'b1 && vout < 0.05, "VOUT not discharged or CMP not high in power-down");
    endtask
    // Trim one part and check that the code is the nearest
    task automatic trim_part(input real untrimmed_pct, output logic [4:0] found);
        real at_code;
        vref = 1.2 * (1.0 + untrimmed_pct / 100.0);
        vtrim = VTRIM_NOMINAL;
        run_search(found);
        check_nearest(found, $sformatf("untrimmed %0.2f%%", untrimmed_pct), at_code);
        $display("part at %+0.2f%% untrimmed: code %0d, VOUT %0.5f V", untrimmed_pct, found, at_code);
    endtask

    // Place VTRIM a fraction of the way from one code to the next
    task automatic trim_half_step(input logic [4:0] code, input real fraction, input logic [4:0] expected);
        logic [4:0] found;
        real low, high;
        vref = 1.2;
        level_at(code, low);
        level_at(code + 5'd1, high);
        vtrim = low + fraction * (high - low);
        run_search(found);
        check(found == expected, $sformatf("VTRIM %0.2f of the way from code %0d: found %0d, expected %0d",
                                           fraction, code, found, expected));
        $display("VTRIM %0.2f of the way from code %0d: code %0d", fraction, code, found);
    endtask

    initial begin
        logic [4:0] found;
        logic [4:0] reference;
        int before_powerdown;
        int at_abort;
        real level;

        $display("logic: reset");
        #(CLOCK_PERIOD * 2.3);
        check(trim === 5'b10000 && trim_half === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
              "outputs after reset are not 10000 with TRIM_HALF, cmp_clk and done low");
        rst_n = 1'b1;

        // Trim parts across the whole range
        $display("logic: trimming parts from -3.6%% to +3.6%% untrimmed");
        for (int part = -12; part <= 12; part++)
            trim_part(0.3 * part, found);

        // Check the ends of the range
        $display("logic: codes at the ends of the range");
        trim_part(4.0, found);
        check(found === 5'd0, "a part 4% high did not end at code 0");
        trim_part(-4.0, found);
        check(found === 5'd31, "a part 4% low did not end at code 31");

        // Round at half a step
        $display("logic: half-step cases");
        trim_half_step(5'd9, 0.45, 5'd9);
        trim_half_step(5'd9, 0.55, 5'd10);
        trim_half_step(5'd15, 0.45, 5'd15);
        trim_half_step(5'd15, 0.55, 5'd16);
        trim_half_step(5'd0, 0.45, 5'd0);
        trim_half_step(5'd30, 0.55, 5'd31);

        // Keep a stored code over a reset
        $display("logic: reset followed by a load");
        @(negedge clk);
        code_in = 5'd7;
        load = 1'b1;
        #1;
        check(trim === 5'd7 && trim_half === 1'b0, "load did not put code_in on TRIM without a clock edge");
        #(CLOCK_PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        check(trim === 5'd7, "a reset with load high lost the stored code");
        check(done === 1'b0 && cmp_clk === 1'b0, "done or cmp_clk high during reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (SEARCH_CYCLES) @(negedge clk);
        check(trim === 5'd7 && cmp_clk === 1'b0 && trim_half === 1'b0,
              "a start with load high moved the code or clocked the comparator");
        load = 1'b0;
        #1;
        check(trim === 5'b10000, "TRIM after the load fell is not the reset code");

        // Trim one part as reference for the power-down cases
        $display("logic: power-down, part at +1.2%% untrimmed");
        before_powerdown = checks;
        trim_part(1.2, reference);
        @(negedge clk);
        load = 1'b0;
        repeat (20) @(negedge clk);
        search_now(found);
        check(found === reference, $sformatf("second search found %0d, first %0d", found, reference));

        // Ignore a start in power-down
        $display("logic: start during power-down");
        power_down();
        start_ignored(reference, "in power-down");

        // Ignore a start within the wake-up, then search from the earliest start taken
        $display("logic: start within the wake-up");
        pd = 1'b0;
        repeat (WAKE_CYCLES) @(negedge clk);
        start_ignored(reference, $sformatf("%0d cycles after PD fell", WAKE_CYCLES));
        power_down();
        pd = 1'b0;
        repeat (WAKE_CYCLES + PD_LATENCY) @(negedge clk);
        search_now(found);
        check(found === reference, $sformatf("search %0d cycles after PD fell found %0d, expected %0d",
                                             WAKE_CYCLES + PD_LATENCY, found, reference));
        check_nearest(found, "search after the wake-up", level);
        $display("search %0d cycles after PD fell: code %0d, VOUT %0.5f V", WAKE_CYCLES + PD_LATENCY,
                 found, level);

        // Abort a search when PD rises, load low
        $display("logic: power-down during a search, load low");
        @(negedge clk);
        load = 1'b0;
        repeat (20) @(negedge clk);
        decisions = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2 * (SETTLE_CYCLES + 1) + 2) @(negedge clk);
        check(decisions == 2 && trim !== 5'b10000 && trim_half === 1'b1,
              $sformatf("search not under way before PD rose: %0d decisions, code %0d", decisions, trim));
        pd = 1'b1;
        repeat (PD_LATENCY) @(negedge clk);
        at_abort = decisions;
        check(trim === 5'b10000 && trim_half === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
              $sformatf("after PD rose in a search: code %0d, TRIM_HALF %b, cmp_clk %b, done %b",
                        trim, trim_half, cmp_clk, done));
        repeat (SEARCH_CYCLES) @(negedge clk);
        check(decisions == at_abort && trim === 5'b10000 && done === 1'b0,
              "the search went on after PD rose");
        code_in = 5'd21;
        load = 1'b1;
        #1;
        check(trim === 5'd21 && trim_half === 1'b0, "load in power-down did not put code_in on TRIM");
        @(negedge clk);
        load = 1'b0;
        #1;
        check(trim === 5'b10000, "the aborted search left a code behind load");

        // Abort a search when PD and load rise together
        $display("logic: power-down during a search, load high");
        pd = 1'b0;
        repeat (WAKE_CYCLES + PD_LATENCY) @(negedge clk);
        decisions = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (SETTLE_CYCLES + 3) @(negedge clk);
        check(decisions == 1, $sformatf("search not under way before PD rose: %0d decisions", decisions));
        code_in = 5'd21;
        load = 1'b1;
        pd = 1'b1;
        repeat (PD_LATENCY) @(negedge clk);
        at_abort = decisions;
        check(trim === 5'd21 && trim_half === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
              $sformatf("after PD and load rose in a search: code %0d, TRIM_HALF %b, cmp_clk %b, done %b",
                        trim, trim_half, cmp_clk, done));
        repeat (SEARCH_CYCLES) @(negedge clk);
        check(decisions == at_abort && trim === 5'd21 && done === 1'b0, "the search went on after PD rose");

        // Search again after the wake-up
        $display("logic: search after the aborted searches");
        pd = 1'b0;
        load = 1'b0;
        repeat (WAKE_CYCLES + PD_LATENCY) @(negedge clk);
        search_now(found);
        check(found === reference, $sformatf("search after an abort found %0d, expected %0d", found, reference));
        check_nearest(found, "search after an abort", level);
        $display("search after the aborts: code %0d, VOUT %0.5f V", found, level);
        $display("powerdown_checks = %0d", checks - before_powerdown);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
