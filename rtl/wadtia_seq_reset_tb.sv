// Reset testbench of wadtia_seq: counts unknown outputs after reset and through a test run
`timescale 1ns / 1ps

module wadtia_seq_reset_tb;

    localparam time Period = 100;

    // Three parts from power-up, every register unknown at first:
    //   reset:   rst_n low for three cycles, test low
    //   test:    no reset, test low at power-up
    //   ramp:    no reset, test high at power-up while ready is low (hold high)
    // The ramp part is counted from its fourth clock edge, the time its ready
    // synchroniser needs to clear the sequence.
    logic oscillator = 1'b0;
    logic running    = 1'b1;
    logic clk;
    logic rst_n, pd_in, test, ready, ramp_test, ramp_ready;
    logic [2:0] reset_out, test_out, ramp_out;

    always #(Period / 2) oscillator = ~oscillator;
    assign clk = running & oscillator;

    wadtia_seq reset_part (
        .clk(clk), .rst_n(rst_n), .pd_in(pd_in), .test(test), .ready(ready),
        .pd(reset_out[2]), .inj(reset_out[1]), .done(reset_out[0])
    );

    wadtia_seq test_part (
        .clk(clk), .rst_n(1'b1), .pd_in(pd_in), .test(test), .ready(ready),
        .pd(test_out[2]), .inj(test_out[1]), .done(test_out[0])
    );

    wadtia_seq ramp_part (
        .clk(clk), .rst_n(1'b1), .pd_in(pd_in), .test(ramp_test), .ready(ramp_ready),
        .pd(ramp_out[2]), .inj(ramp_out[1]), .done(ramp_out[0])
    );

    int   unknown    = 0;
    int   strobes    = 0;
    int   ramp_edges = 0;
    logic checking   = 1'b0;
    logic reset_done_seen = 1'b0;
    logic ramp_done_seen  = 1'b0;

    function automatic int unknown_bits(input logic [2:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(value[bit_index])) count++;
        return count;
    endfunction

    always @(posedge clk) ramp_edges++;
    always @(posedge reset_out[0]) reset_done_seen = 1'b1;
    always @(posedge ramp_out[0]) ramp_done_seen = 1'b1;

    // Strobes 40 ns after each oscillator edge, clear of input changes
    always @(oscillator) begin
        #40;
        if (checking) begin
            strobes++;
            unknown += unknown_bits(reset_out) + unknown_bits(test_out);
            if (ramp_edges >= 4) unknown += unknown_bits(ramp_out);
            if (unknown_bits(reset_out) + unknown_bits(test_out) + (ramp_edges >= 4 ? unknown_bits(ramp_out) : 0) > 0
                && unknown <= 20)
                $display("unknown at %0t: reset %b test %b ramp %b", $time, reset_out, test_out, ramp_out);
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge oscillator);
        #30;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n      = 1'b0;
        test       = 1'b0;
        ready      = 1'b0;
        ramp_test  = 1'b1;
        ramp_ready = 1'b0;
        pd_in      = 1'b1;
        #1 checking = 1'b1;

        // Reset, then the supply comes up and test mode runs to done
        cycles(3);
        rst_n = 1'b1;
        cycles(10);
        ready      = 1'b1;
        ramp_ready = 1'b1;
        cycles(5);
        test = 1'b1;
        cycles(120);

        // Clock stopped in test mode, test lowered, pd_in toggled
        @(negedge oscillator);
        #10 running = 1'b0;
        cycles(2);
        test      = 1'b0;
        ramp_test = 1'b0;
        repeat (4) begin
            cycles(1);
            pd_in = ~pd_in;
        end
        @(negedge oscillator);
        #10 running = 1'b1;

        // Test before ready, and test dropped during the injections
        ready      = 1'b0;
        ramp_ready = 1'b0;
        cycles(3);
        test      = 1'b1;
        ramp_test = 1'b1;
        cycles(20);
        ready      = 1'b1;
        ramp_ready = 1'b1;
        cycles(60);
        test      = 1'b0;
        ramp_test = 1'b0;
        cycles(10);

        if (!reset_done_seen || !ramp_done_seen)
            $fatal(1, "a test run did not reach done, so the outputs were not seen through it");
        $display("strobes = %0d", strobes);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
