// This is the test-mode sequencer of the wadtia front end. While test is high
// it releases power-down, waits 25 clock cycles for the front end to wake up,
// and then fires eight injection pulses, 5 cycles high and 10 cycles apart,
// before it raises done. With test low, pd follows pd_in without the clock and
// every register is held clear, so leaving test mode takes effect at once.

// The timescale must stay, because Icarus inside ngspice's d_cosim advances in
// units of the time precision and does not run at all with the default 1 s.
`timescale 1ns / 1ps

module wadtia_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_in,
    input  logic test,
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
    logic       select;
    logic [4:0] timer;
    logic [2:0] pulse;

    // Test-mode select
    assign clear_n = rst_n & test;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= 1'b1;
            test_sync <= test_meta;
        end
    end

    // The raw test input also gates the select. Leaving test mode then needs
    // no clock edge, and a synchroniser flop that powers up set cannot hold
    // pd low.
    assign select = test & test_sync;
    assign pd     = select ? 1'b0 : pd_in;

    // Wake-up wait and injection pulses
    // Only the synchroniser sees clear_n rise close to a clock edge. These
    // registers keep their reset value until test_sync is set.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            timer <= 5'(WakeCycles - 1);
            pulse <= '0;
            inj   <= 1'b0;
            done  <= 1'b0;
        end else if (test_sync && !done) begin
            if (timer != '0) begin
                timer <= timer - 5'd1;
            end else if (!inj) begin
                inj   <= 1'b1;
                timer <= 5'(HighCycles - 1);
            end else begin
                inj   <= 1'b0;
                timer <= 5'(PeriodCycles - HighCycles - 1);
                pulse <= pulse + 3'd1;
                done  <= (pulse == 3'(Pulses - 1));
            end
        end
    end

endmodule
