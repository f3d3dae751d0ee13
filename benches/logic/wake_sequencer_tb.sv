// Wake-up sequencer testbench
`timescale 1ns / 1ps

module wake_sequencer_tb;

    parameter int N_BIAS = 8;
    parameter int N_FAST = 224;
    parameter int N_GUARD = 20;

    // Count edges after pd falls, two for the synchroniser and then the counts
    localparam int FAST_RISE = 2 + N_BIAS;
    localparam int FAST_FALL = FAST_RISE + N_FAST;
    localparam int READY_RISE = FAST_FALL + N_GUARD;
    localparam real PERIOD = 25.0;

    logic clk = 1'b0;
    logic pd;
    logic clock_on = 1'b1;
    logic fast;
    logic ready;

    int errors = 0;
    int ready_rises = 0;
    int expected_rises = 0;

    // Run the routed netlist, built with the default counts, under GATE_LEVEL
`ifdef GATE_LEVEL
    wake_sequencer dut (.clk(clk), .pd(pd), .fast(fast), .ready(ready));
`else
    wake_sequencer #(.N_BIAS(N_BIAS), .N_FAST(N_FAST), .N_GUARD(N_GUARD)) dut (
        .clk(clk), .pd(pd), .fast(fast), .ready(ready)
    );
`endif

    // Run a 40 MHz clock that can stop at either level
    initial forever begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // Count rising edges since pd fell, as the reference
    int edges = 0;
    logic ref_fast;
    logic ref_ready;

    always @(posedge clk or posedge pd)
        if (pd)
            edges <= 0;
        else if (edges < READY_RISE)
            edges <= edges + 1;

    assign ref_fast = !pd && edges >= FAST_RISE && edges < FAST_FALL;
    assign ref_ready = !pd && edges >= READY_RISE;

    // Compare every nanosecond, a quarter off the edges
    logic fast_bad = 1'b0;
    logic ready_bad = 1'b0;

    initial begin
        #0.25;
        forever begin
            if (fast !== ref_fast) begin
                if (!fast_bad) begin
                    errors++;
                    $display("%0.2f ns: fast = %b, expected %b (edge %0d)", $realtime, fast, ref_fast, edges);
                end
                fast_bad = 1'b1;
            end else
                fast_bad = 1'b0;

            if (ready !== ref_ready) begin
                if (!ready_bad) begin
                    errors++;
                    $display("%0.2f ns: ready = %b, expected %b (edge %0d)", $realtime, ready, ref_ready, edges);
                end
                ready_bad = 1'b1;
            end else
                ready_bad = 1'b0;
            #1;
        end
    end

    // Flag any gated clock edge in power-down after the moment pd rose
    realtime pd_rose = 0;

    always @(posedge pd)
        pd_rose = $realtime;

    always @(posedge dut.gclk)
        if (pd && $realtime > pd_rose) begin
            errors++;
            $display("%0.2f ns: gated clock rose in power-down", $realtime);
        end

    always @(posedge ready)
        ready_rises++;

    // Define the scenario steps
    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #7;
    endtask

    task automatic release_and_finish();
        pd = 1'b0;
        after_edges(READY_RISE + 3);
        expected_rises++;
        if (ready !== 1'b1) begin
            errors++;
            $display("%0.2f ns: ready not up at the end of a sequence", $realtime);
        end
    endtask

    task automatic pulse_pd(input real width);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    initial begin
        // Assert pd as an edge, so that the flops see it from the start
        pd = 1'b1;
        $display("wake_sequencer_tb: N_BIAS %0d, N_FAST %0d, N_GUARD %0d", N_BIAS, N_FAST, N_GUARD);

        // Start in power-down
        after_edges(4);
        $display("%0.2f ns: first wake-up", $realtime);
        release_and_finish();

        // Pulse pd after READY
        $display("%0.2f ns: 10 ns pd pulse after READY", $realtime);
        pulse_pd(10);
        after_edges(READY_RISE + 3);
        expected_rises++;

        // Pulse pd during the bias count
        $display("%0.2f ns: 10 ns pd pulse during the bias count", $realtime);
        pulse_pd(10);
        after_edges(N_BIAS);
        pulse_pd(10);
        after_edges(READY_RISE + 3);
        expected_rises++;

        // Pulse pd during the guard time
        $display("%0.2f ns: 10 ns pd pulse before READY", $realtime);
        pulse_pd(10);
        after_edges(FAST_FALL + N_GUARD / 2);
        pulse_pd(10);
        after_edges(READY_RISE + 3);
        expected_rises++;

        // Hold pd over a few edges during fast
        $display("%0.2f ns: pd during fast", $realtime);
        pulse_pd(10);
        after_edges(FAST_RISE + N_FAST / 2);
        pulse_pd(60);
        after_edges(READY_RISE + 3);
        expected_rises++;

        // Stop the clock high during fast, then resume
        $display("%0.2f ns: clock stopped during fast", $realtime);
        pulse_pd(10);
        after_edges(FAST_RISE + N_FAST / 2);
        @(posedge clk);
        #3 clock_on = 1'b0;
        #2000;
        if (fast !== 1'b1 || ready !== 1'b0) begin
            errors++;
            $display("%0.2f ns: fast = %b, ready = %b with the clock stopped", $realtime, fast, ready);
        end
        clock_on = 1'b1;
        after_edges(READY_RISE + 3);
        expected_rises++;

        // Stop the clock low during fast and enter power-down without it
        $display("%0.2f ns: pd with the clock stopped", $realtime);
        pulse_pd(10);
        after_edges(FAST_RISE + 5);
        @(negedge clk);
        #3 clock_on = 1'b0;
        #500 pd = 1'b1;
        #500 clock_on = 1'b1;
        after_edges(3);
        release_and_finish();

        // Check that every sequence reached READY
        if (ready_rises != expected_rises) begin
            errors++;
            $display("ready rose %0d times, expected %0d", ready_rises, expected_rises);
        end
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
