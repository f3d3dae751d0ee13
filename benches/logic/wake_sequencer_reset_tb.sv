// Wake-up sequencer reset test
`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

    parameter int N_BIAS = 8;
    parameter int N_FAST = 224;
    parameter int N_GUARD = 20;

    localparam int READY_RISE = 2 + N_BIAS + N_FAST + N_GUARD;

    // Leave the clock, pd and every flop unknown at the start
    logic clk;
    logic pd;
    logic fast;
    logic ready;
    logic asserted = 1'b0;
    logic clock_on = 1'b0;
    int unknown = 0;
    int samples = 0;

    // Run the routed netlist, built with the default counts, under GATE_LEVEL
`ifdef GATE_LEVEL
    wake_sequencer dut (.clk(clk), .pd(pd), .fast(fast), .ready(ready));
`else
    wake_sequencer #(.N_BIAS(N_BIAS), .N_FAST(N_FAST), .N_GUARD(N_GUARD)) dut (
        .clk(clk), .pd(pd), .fast(fast), .ready(ready)
    );
`endif

    initial forever begin
        #12.5;
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Count unknown outputs once pd has been asserted
    initial begin
        #0.25;
        forever begin
            if (asserted) begin
                samples++;
                if ($isunknown(fast)) begin
                    unknown++;
                    $display("%0.2f ns: fast = %b", $realtime, fast);
                end
                if ($isunknown(ready)) begin
                    unknown++;
                    $display("%0.2f ns: ready = %b", $realtime, ready);
                end
            end
            #1;
        end
    end

    initial begin
        // Assert pd with the clock unknown and stopped
        #40 pd = 1'b1;
        #0.5 asserted = 1'b1;
        $display("%0.2f ns: pd asserted, clock unknown", $realtime);
        #200;

        // Start the clock in power-down
        clock_on = 1'b1;
        #200;

        // Release pd and run to READY
        @(posedge clk);
        #7 pd = 1'b0;
        $display("%0.2f ns: pd released", $realtime);
        repeat (READY_RISE + 3) @(posedge clk);
        if (ready !== 1'b1) begin
            unknown++;
            $display("%0.2f ns: ready = %b after the sequence", $realtime, ready);
        end

        // Power down again with the clock running
        #7 pd = 1'b1;
        #200;
        $display("%0.2f ns: %0d samples", $realtime, samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
