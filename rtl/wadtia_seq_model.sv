// Reference model of the test-mode sequencer for the testbenches, not for synthesis
`timescale 1ns / 1ps

module wadtia_seq_model (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_in,
    input  logic test,
    input  logic ready,
    output logic pd,
    output logic inj,
    output logic done
);

    localparam int Wake   = 25;
    localparam int Period = 10;
    localparam int High   = 5;
    localparam int Pulses = 8;
    localparam int Last   = Wake + Pulses * Period - (Period - High);

    // Edges seen in test mode, the last two samples of ready, and the cycles
    // counted with both synchronised. A low ready as seen two edges late sends
    // the count back to zero, and everything is forgotten the moment test or
    // rst_n falls.
    int   edges;
    bit   ready_late;
    bit   ready_early;
    int   cycles;

    wire active  = test && rst_n;
    wire entered = active && edges >= 2;

    always @(negedge active) begin
        edges       = 0;
        ready_early = 0;
        ready_late  = 0;
        cycles      = 0;
    end

    always @(posedge clk) begin
        if (active) begin
            if (!ready_late) cycles = 0;
            else if (edges >= 2 && cycles < Last) cycles = cycles + 1;
            ready_late  = ready_early;
            ready_early = ready;
            if (edges < 2) edges = edges + 1;
        end
    end

    assign pd   = entered ? 1'b0 : pd_in;
    assign inj  = cycles >= Wake && cycles < Last && (cycles - Wake) % Period < High;
    assign done = cycles >= Last;

endmodule
