// Trim search reset test
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam realtime CLOCK_PERIOD = 1000ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       load = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic [4:0] trim;
    logic       trim_half;
    logic       cmp_clk;
    logic       done;

    // One flag for each output bit that was ever unknown after reset
    logic [7:0] unknown = 8'd0;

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

    // Sample every output bit
    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {done, cmp_clk, trim_half, trim};
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output bit %0d (%b) %s", i, outputs, when);
            end
        end
    endtask

    initial begin
        // Reset with the clock stopped, since the reset is asynchronous
        $display("reset: asserted with the clock stopped");
        #(CLOCK_PERIOD * 0.4);
        rst_n = 1'b0;
        #(CLOCK_PERIOD * 0.1);
        sample("with the clock stopped in reset");

        // Run the clock in reset
        $display("reset: clock running in reset");
        fork
            forever #(CLOCK_PERIOD / 2) clk = ~clk;
        join_none
        repeat (3) begin
            @(negedge clk);
            sample("with the clock running in reset");
        end

        // Release the reset and idle
        $display("reset: released, idle");
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            sample("idle after reset");
        end

        // Power down and wake up
        $display("reset: PD high, then low");
        pd = 1'b1;
        repeat (5) begin
            @(negedge clk);
            sample("with PD high");
        end
        pd = 1'b0;
        repeat (30) begin
            @(negedge clk);
            sample("after PD fell");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
