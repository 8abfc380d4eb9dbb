// Self-checking testbench of wadtia_seq against wadtia_seq_model, 10 MHz clock
`timescale 1ns / 1ps

module wadtia_seq_tb;

    localparam time Period = 100;

    // Inputs change 30 ns after a rising edge of the oscillator and outputs
    // are compared 40 ns after each of its edges, so no change lands on a
    // compare or on a clock edge.
    logic oscillator = 1'b0;
    logic running    = 1'b1;
    logic clk;
    logic rst_n, pd_in, test, ready;
    logic pd, inj, done;
    logic model_pd, model_inj, model_done;

    always #(Period / 2) oscillator = ~oscillator;
    assign clk = running & oscillator;

    wadtia_seq dut (
        .clk(clk), .rst_n(rst_n), .pd_in(pd_in), .test(test), .ready(ready),
        .pd(pd), .inj(inj), .done(done)
    );

    wadtia_seq_model model (
        .clk(clk), .rst_n(rst_n), .pd_in(pd_in), .test(test), .ready(ready),
        .pd(model_pd), .inj(model_inj), .done(model_done)
    );

    int    failures = 0;
    int    checks   = 0;
    string name     = "power-up";

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) $display("FAIL %0t, %s: %s", $time, name, message);
    endtask

    task automatic expect_that(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) fail(message);
    endtask

    // Cycle by cycle against the model
    always @(oscillator) begin
        #40;
        checks++;
        if ({pd, inj, done} !== {model_pd, model_inj, model_done})
            fail($sformatf("pd inj done %b%b%b, model %b%b%b", pd, inj, done, model_pd, model_inj, model_done));
    end

    // Injection edges of the current case
    time rises[$];
    time falls[$];
    time done_rise;

    always @(posedge inj) rises.push_back($time);
    always @(negedge inj) if ($time > 0) falls.push_back($time);
    always @(posedge done) done_rise = $time;

    task automatic start_case(input string case_name);
        name = case_name;
        rises.delete();
        falls.delete();
        done_rise = 0;
    endtask

    // Next input slot, 30 ns after a rising edge of the oscillator
    task automatic cycles(input int count);
        repeat (count) @(posedge oscillator);
        #30;
    endtask

    // The clock stops and starts while the oscillator is low, so no edge is cut short
    task automatic stop_clock;
        @(negedge oscillator);
        #10 running = 1'b0;
        cycles(1);
    endtask

    task automatic start_clock;
        @(negedge oscillator);
        #10 running = 1'b1;
        cycles(1);
    endtask

    // Eight pulses 1 us apart and 500 ns high, the first 26 to 27 clock
    // periods after start (two synchroniser edges and 25 counted cycles), and
    // done with the last falling edge
    task automatic expect_burst(input time start);
        expect_that(rises.size() == 8, $sformatf("%0d injections, not 8", rises.size()));
        expect_that(falls.size() == rises.size(), $sformatf("%0d rising and %0d falling edges", rises.size(), falls.size()));
        if (rises.size() != 8 || falls.size() != 8) return;
        expect_that(rises[0] - start >= 26 * Period && rises[0] - start < 27 * Period,
                    $sformatf("first injection %0t ns after start", rises[0] - start));
        for (int number = 0; number < 8; number++) begin
            expect_that(falls[number] - rises[number] == 5 * Period,
                        $sformatf("injection %0d high for %0t ns", number + 1, falls[number] - rises[number]));
            if (number > 0)
                expect_that(rises[number] - rises[number - 1] == 10 * Period,
                            $sformatf("injection %0d %0t ns after the one before", number + 1, rises[number] - rises[number - 1]));
        end
        expect_that(done === 1'b1 && done_rise == falls[7], "done not raised with the eighth falling edge");
    endtask

    task automatic expect_quiet(input string message);
        expect_that(rises.size() == 0, $sformatf("%0d injections %s", rises.size(), message));
        expect_that(inj === 1'b0 && done === 1'b0, $sformatf("inj %b done %b %s", inj, done, message));
    endtask

    task automatic expect_pd_follows;
        for (int level = 0; level < 4; level++) begin
            pd_in = level[0];
            #5 expect_that(pd === pd_in, $sformatf("pd %b with pd_in %b", pd, pd_in));
            #20;
        end
        pd_in = 1'b1;
    endtask

    // A whole run from now, then test mode left
    task automatic expect_run;
        time start = $time;
        cycles(120);
        expect_burst(start);
    endtask

    task automatic leave_test;
        test = 1'b0;
        cycles(3);
    endtask

    time start;

    // Fixed seed, so every run sees the same random inputs
    int seed = 20261221;

    function automatic logic chance(input int per_mille);
        return $unsigned($random(seed)) % 1000 < per_mille;
    endfunction

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        test  = 1'b0;
        ready = 1'b0;
        pd_in = 1'b1;

        // Reset with test low: pd follows pd_in
        start_case("reset");
        cycles(3);
        expect_pd_follows();
        cycles(2);
        rst_n = 1'b1;
        cycles(3);
        expect_pd_follows();
        expect_quiet("with test low");

        // Normal run with the supply up
        start_case("normal run");
        ready = 1'b1;
        cycles(5);
        test  = 1'b1;
        start = $time;
        cycles(2);
        expect_that(pd === 1'b0, "pd not released in test mode");
        cycles(120);
        expect_burst(start);
        cycles(10);
        expect_that(rises.size() == 8 && done === 1'b1, "pulses after done, or done not held");
        test = 1'b0;
        #5 expect_that(pd === 1'b1 && inj === 1'b0 && done === 1'b0, "test low did not clear at once");
        cycles(3);

        // Clock stopped in test mode, then test lowered (R5): after done, and with inj high
        start_case("stopped clock after done");
        test = 1'b1;
        cycles(110);
        expect_that(done === 1'b1, "no done before the clock stops");
        stop_clock();
        cycles(3);
        test = 1'b0;
        #5 expect_that(pd === pd_in && done === 1'b0, "test low with a stopped clock did not clear");
        expect_pd_follows();
        cycles(3);
        start_clock();
        cycles(3);
        expect_pd_follows();

        // A test synchroniser flop that powers up set, with test low and the
        // clock stopped (R5): the raw test term of the select keeps pd free.
        // The flop is forced because a zero-delay clear never leaves it set.
        start_case("select flop set with test low");
        stop_clock();
        force dut.test_sync = 1'b1;
        expect_pd_follows();
        release dut.test_sync;
        start_clock();
        cycles(2);

        start_case("stopped clock with inj high");
        test = 1'b1;
        cycles(30);
        expect_that(inj === 1'b1, "inj not high when the clock stops");
        stop_clock();
        test = 1'b0;
        #5 expect_that(inj === 1'b0 && pd === pd_in, "test low with a stopped clock left inj or pd");
        expect_pd_follows();
        start_clock();
        cycles(5);

        // Test asserted before the supply is up, ready low for a while (R17)
        start_case("test before the supply");
        ready = 1'b0;
        cycles(3);
        test = 1'b1;
        cycles(60);
        expect_that(pd === 1'b0, "pd not released while waiting for ready");
        expect_quiet("while ready is low");
        ready = 1'b1;
        expect_run();
        leave_test();

        // Test during reset
        start_case("test during reset");
        rst_n = 1'b0;
        cycles(2);
        test = 1'b1;
        cycles(10);
        expect_pd_follows();
        expect_quiet("in reset");
        rst_n = 1'b1;
        expect_run();
        leave_test();

        // Test dropped in the middle of the injections, then raised again
        start_case("test dropped");
        test = 1'b1;
        cycles(58);
        expect_that(inj === 1'b1 && rises.size() == 4, "not in the fourth injection");
        test = 1'b0;
        #5 expect_that(inj === 1'b0 && pd === pd_in, "test low did not stop the injection at once");
        cycles(5);
        start_case("test raised again");
        test  = 1'b1;
        expect_run();
        leave_test();

        // Ready drops for one cycle during the wait, and a glitch between edges
        start_case("ready drop in the wait");
        test = 1'b1;
        cycles(12);
        ready = 1'b0;
        cycles(1);
        ready = 1'b1;
        start = $time;
        cycles(5);
        ready = 1'b0;
        #15 ready = 1'b1;
        cycles(115);
        expect_burst(start);

        // Ready drops after done: the sequence runs again
        start_case("ready drop after done");
        ready = 1'b0;
        cycles(4);
        expect_quiet("with ready low after done");
        ready = 1'b1;
        expect_run();
        leave_test();

        // Ready drops during the injections
        start_case("ready drop in the injections");
        test = 1'b1;
        cycles(47);
        ready = 1'b0;
        cycles(3);
        expect_that(inj === 1'b0 && done === 1'b0, "injections go on with ready low");
        start_case("ready back");
        ready = 1'b1;
        expect_run();
        leave_test();

        // Random inputs and clock stops, fixed seed, against the model alone
        name = "random";
        for (int cycle = 0; cycle < 20000; cycle++) begin
            if (chance(10)) test = ~test;
            if (chance(8)) ready = ~ready;
            if (chance(3)) rst_n = ~rst_n;
            if (chance(100)) pd_in = ~pd_in;
            if (chance(2)) begin
                stop_clock();
                repeat (1 + $unsigned($random(seed)) % 20) begin
                    if (chance(300)) test = ~test;
                    if (chance(300)) pd_in = ~pd_in;
                    cycles(1);
                end
                start_clock();
            end
            cycles(1);
        end

        if (checks < 1000) fail($sformatf("only %0d checks", checks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
