// This is the test-mode sequencer of the wadtia front end. While test is high
// it releases power-down, waits until the analog side reports ready, counts 25
// clock cycles and then fires eight injection pulses, 5 cycles high and 10
// cycles apart, before it raises done. Whenever ready is low the sequence goes
// back to its start, so after a drop of ready the wait and all eight pulses
// come again. With test low, pd follows pd_in without the clock and every
// register is held clear, so leaving test mode takes effect at once.

// The timescale must stay, because a design in ngspice's d_cosim advances in
// units of its time precision, and Icarus there does not run at all with the
// default 1 s.
`timescale 1ns / 1ps

module wadtia_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_in,
    input  logic test,
    input  logic ready,
    output logic pd,
    output logic inj,
    output logic done
);

    localparam int WakeCycles   = 25;
    localparam int HighCycles   = 5;
    localparam int PeriodCycles = 10;
    localparam int Pulses       = 8;

    logic       clear_n;
    logic       test_meta;
    logic       test_sync;
    logic       ready_meta;
    logic       ready_sync;
    logic       select;
    logic       last_low;
    logic       last_high;
    logic [4:0] count;
    logic [2:0] pulse;

    // Synchronisers for test and ready
    assign clear_n = rst_n & test;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            test_meta  <= 1'b1;
            test_sync  <= test_meta;
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // The raw test input also gates the select. Leaving test mode then needs
    // no clock edge, and a synchroniser flop that powers up set cannot hold
    // pd low.
    assign select = test & test_sync;
    assign pd     = select ? 1'b0 : pd_in;

    // Wake-up wait and injection pulses
    // Every register here clears to zero, so a simulator that starts at zero
    // without an edge on clear_n (Verilator) sees the reset state. The clear on
    // a low ready also brings a part that powers up in test mode without a
    // reset to a known state while hold is still high. The registers can only
    // leave zero once both synchronisers are set, so clear_n rising near a
    // clock edge reaches nothing but the synchroniser flops.
    assign last_low  = (pulse == '0) ? (count == 5'(WakeCycles - 1))
                                     : (count == 5'(PeriodCycles - HighCycles - 1));
    assign last_high = (count == 5'(HighCycles - 1));

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            pulse <= '0;
            inj   <= 1'b0;
            done  <= 1'b0;
        end else if (!ready_sync) begin
            count <= '0;
            pulse <= '0;
            inj   <= 1'b0;
            done  <= 1'b0;
        end else if (test_sync && !done) begin
            if (!inj) begin
                count <= last_low ? '0 : count + 5'd1;
                inj   <= last_low;
            end else if (last_high) begin
                count <= '0;
                inj   <= 1'b0;
                pulse <= pulse + 3'd1;
                done  <= (pulse == 3'(Pulses - 1));
            end else begin
                count <= count + 5'd1;
            end
        end
    end

endmodule
