// Wake-up sequencer

module wake_sequencer #(
    parameter int N_BIAS = 8,
    parameter int N_FAST = 224,
    parameter int N_GUARD = 20
) (
    input  logic clk,
    input  logic pd,
    output logic fast,
    output logic ready
);

    localparam int FAST_END = N_BIAS + N_FAST;
    localparam int TOTAL = FAST_END + N_GUARD;
    localparam int WIDTH = $clog2(TOTAL + 1);

    logic clock_held;
    logic gclk;
    logic enable;
    logic armed;
    logic run;
    logic [WIDTH-1:0] count;

    // Gate the clock once ready is up
    assign enable = ~ready;

    // Hold the clock high ahead of the latch-based gate while pd is high, so that not even the gate's own clock
    // inverters toggle in power-down. Held high, the first gated edge after pd falls is always a clock edge.
    // The one extra edge, when pd rises with the clock low, reaches flops that pd is clearing at that moment.
`ifdef SG13G2_CELLS
    sg13g2_or2_1 pd_hold (.A(clk), .B(pd), .X(clock_held));
    sg13g2_lgcp_1 clock_gate (.CLK(clock_held), .GATE(enable), .GCLK(gclk));
`else
    logic enable_latched;

    assign clock_held = clk | pd;

    always_latch
        if (!clock_held) enable_latched = enable;

    assign gclk = clock_held & enable_latched;
`endif

    // Synchronise the release of pd
    always_ff @(posedge gclk or posedge pd)
        if (pd) begin
            armed <= 1'b0;
            run <= 1'b0;
        end else begin
            armed <= 1'b1;
            run <= armed;
        end

    // Count from the first clock after the synchroniser
    always_ff @(posedge gclk or posedge pd)
        if (pd)
            count <= '0;
        else if (run && !ready)
            count <= count + 1'b1;

    // Register the outputs from the count
    always_ff @(posedge gclk or posedge pd)
        if (pd) begin
            fast <= 1'b0;
            ready <= 1'b0;
        end else if (run) begin
            if (count == WIDTH'(N_BIAS - 1))
                fast <= 1'b1;
            if (count == WIDTH'(FAST_END - 1))
                fast <= 1'b0;
            if (count == WIDTH'(TOTAL - 1))
                ready <= 1'b1;
        end

endmodule
