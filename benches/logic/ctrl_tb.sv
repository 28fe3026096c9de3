// Controller bench around the amplifier model

`timescale 1ns / 1ps

module ctrl_tb;

    `include "amplifier_figures.svh"

    localparam realtime CLOCK_NS = 20.0;
    localparam int SEED = 24125;
    localparam int RANDOM_ROUNDS = 40;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [2:0] temp_code = 3'd0;
    logic       bias_on;
    logic [3:0] trim;
    logic       ready;

    epicascode_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .temp_code(temp_code),
        .bias_on(bias_on),
        .trim(trim),
        .ready(ready)
    );

    amplifier_model amplifier (
        .bias_on(bias_on),
        .trim(trim)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int ready_rises = 0;
    int cycles = 0;
    int seed = SEED;

    // edge-by-edge state of the expected behaviour
    logic enable_last = 1'b0;
    int   held = 0;
    int   last_step_cycle = 0;
    int   bias_rise_cycle = 0;
    int   rise_gap = 0;

    function automatic logic [3:0] table_trim(input logic [2:0] code);
        return dut.TRIM_TABLE[4*code +: 4];
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.1f ns, cycle %0d: %s", $realtime, cycles, message);
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    task automatic expect_trim(input string what, input logic [3:0] got, input logic [3:0] want);
        checks++;
        if (got !== want)
            fail($sformatf("trim %s is %0d, expected %0d", what, got, want));
    endtask

    // Check every clock edge against the cycle rules
    always @(posedge clk) begin : edge_check
        logic       was_bias, was_ready, sampled_enable, sampled_reset;
        logic [3:0] was_trim, want, step;

        was_bias = bias_on;
        was_ready = ready;
        was_trim = trim;
        sampled_enable = enable;
        sampled_reset = rst_n;
        want = table_trim(temp_code);
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            fail("cycle limit reached");
            $display("failures = %0d", failures);
            $finish;
        end

        #1;
        if (sampled_reset !== 1'b1) begin
            expect_bit("bias_on in reset", bias_on, 1'b0);
            expect_bit("ready in reset", ready, 1'b0);
            expect_trim("in reset", trim, 4'd0);
            enable_last = 1'b0;
            held = 0;
        end else begin
            // bias: on with enable, off one edge after enable
            expect_bit("bias_on", bias_on, sampled_enable || enable_last);

            // trim: load with the bias off, else one code toward the table
            if (was_bias !== 1'b1)
                step = want;
            else if (was_trim < want)
                step = was_trim + 4'd1;
            else if (was_trim > want)
                step = was_trim - 4'd1;
            else
                step = was_trim;
            expect_trim(was_bias ? "step" : "load", trim, step);
            if (trim !== was_trim)
                last_step_cycle = cycles;
            if (bias_on === 1'b1 && was_bias !== 1'b1)
                bias_rise_cycle = cycles;

            // ready: full count at target, dropped on the first edge with enable low
            if (sampled_enable && was_bias && was_trim == want)
                held++;
            else
                held = 0;
            expect_bit("ready", ready, sampled_enable && (was_ready || held == dut.WAKE_CYCLES));
            if (!sampled_enable && was_ready === 1'b1) begin
                expect_bit("ready at power-down", ready, 1'b0);
                expect_bit("bias_on at power-down", bias_on, 1'b1);
            end

            if (ready === 1'b1 && was_ready !== 1'b1)
                check_ready_rise(want);
            enable_last = sampled_enable;
        end
    end

    // Check the trim and the amplifier when ready rises
    task automatic check_ready_rise(input logic [3:0] want);
        ready_rises++;
        checks += 5;
        rise_gap = cycles - ((last_step_cycle > bias_rise_cycle) ? last_step_cycle : bias_rise_cycle);
        if (held < dut.WAKE_CYCLES)
            fail($sformatf("ready after %0d cycles at target, expected %0d", held, dut.WAKE_CYCLES));
        if (trim !== want)
            fail($sformatf("ready with trim %0d, target %0d", trim, want));
        if (rise_gap < dut.WAKE_CYCLES)
            fail($sformatf("ready %0d cycles after the last trim step or bias_on", rise_gap));
        if (!amplifier.settled())
            fail($sformatf("ready with the amplifier unsettled: %0.1f ns since bias_on, %0.1f ns since the last trim step, settling %0.1f ns",
                           amplifier.since_bias(), amplifier.since_trim(), BIAS_SETTLE_NS));
        if (amplifier.gain_db != trim_gain_db(want))
            fail($sformatf("ready at %0.2f dB, expected %0.2f dB", amplifier.gain_db, trim_gain_db(want)));
    endtask

    // Drive inputs away from the active edge
    task automatic next_cycle();
        @(negedge clk);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) next_cycle();
    endtask

    // Count edges after the one that raises bias_on until ready
    task automatic wake(input logic [2:0] code, output int edges);
        temp_code = code;
        enable = 1'b1;
        @(posedge clk);
        #1;
        expect_bit("bias_on on the first edge", bias_on, 1'b1);
        expect_trim("on the first edge", trim, table_trim(code));
        edges = 0;
        while (ready !== 1'b1 && edges < 4 * dut.WAKE_CYCLES) begin
            @(posedge clk);
            #1 edges++;
        end
        next_cycle();
    endtask

    // Drop enable and check the order: ready first, bias_on one edge later
    task automatic power_down();
        enable = 1'b0;
        @(posedge clk);
        #1;
        expect_bit("ready on the first edge of power-down", ready, 1'b0);
        expect_bit("bias_on on the first edge of power-down", bias_on, 1'b1);
        @(posedge clk);
        #1;
        expect_bit("bias_on on the second edge of power-down", bias_on, 1'b0);
        expect_bit("ready on the second edge of power-down", ready, 1'b0);
        next_cycle();
    endtask

    // Move temp_code while ready and count single steps to the target
    task automatic sweep(input logic [2:0] code);
        logic [3:0] start, goal, previous;
        int         distance, edges;

        start = trim;
        goal = table_trim(code);
        distance = (goal > start) ? goal - start : start - goal;
        temp_code = code;
        edges = 0;
        while (trim !== goal && edges <= 16) begin
            previous = trim;
            @(posedge clk);
            #1 edges++;
            checks++;
            if (trim !== ((goal > previous) ? previous + 4'd1 : previous - 4'd1))
                fail($sformatf("trim went from %0d to %0d toward %0d", previous, trim, goal));
            expect_bit("ready while trimming", ready, 1'b1);
        end
        checks++;
        if (edges != distance)
            fail($sformatf("trim took %0d edges from %0d to %0d", edges, start, goal));
        next_cycle();
    endtask

    // Move temp_code on every cycle of the wake-up window, then hold it
    task automatic scrambled_wake(input int window, input logic drop_early);
        enable = 1'b1;
        temp_code = $random(seed);
        for (int cycle = 0; cycle < window; cycle++) begin
            next_cycle();
            temp_code = $random(seed);
            if (drop_early && cycle == window / 2) begin
                power_down();
                return;
            end
        end
        expect_ready("after the scrambled wake-up");
        power_down();
    endtask

    // Wait for ready and check the count behind it
    task automatic expect_ready(input string situation);
        int edges = 0;
        while (ready !== 1'b1 && edges < 4 * dut.WAKE_CYCLES) begin
            next_cycle();
            edges++;
        end
        checks++;
        if (ready !== 1'b1)
            fail({"ready never rose ", situation});
        else if (rise_gap != dut.WAKE_CYCLES)
            fail($sformatf("ready %0d cycles after the last trim step, expected %0d", rise_gap, dut.WAKE_CYCLES));
    endtask

    // Move temp_code once, a given number of edges into the count
    task automatic late_step(input int delay);
        temp_code = 3'd2;
        enable = 1'b1;
        wait_cycles(delay);
        temp_code = 3'd3;
        expect_ready($sformatf("with temp_code moved after %0d cycles", delay));
        power_down();
    endtask

    initial begin : stimulus
        int edges;
        int expected_rises;

        $display("logic bench: WAKE_CYCLES %0d, settling %0.1f ns, clock %0.1f ns",
                 dut.WAKE_CYCLES, BIAS_SETTLE_NS, CLOCK_NS);

        // hold reset, then release between edges
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(2);

        // wake up at each temp_code
        expected_rises = 0;
        for (int code = 0; code < 8; code++) begin
            wake(code, edges);
            checks++;
            expected_rises++;
            if (edges != dut.WAKE_CYCLES)
                fail($sformatf("ready %0d edges after enable at temp_code %0d, expected %0d",
                               edges, code, dut.WAKE_CYCLES));
            power_down();
            wait_cycles(2);
        end

        // track temp_code while ready
        wake(3'd0, edges);
        expected_rises++;
        sweep(3'd7);
        sweep(3'd0);
        sweep(3'd5);
        sweep(3'd4);

        // drop enable for one edge, which restarts ready and keeps the bias on
        enable = 1'b0;
        @(posedge clk);
        #1 expect_bit("ready after a one-cycle drop", ready, 1'b0);
        next_cycle();
        enable = 1'b1;
        @(posedge clk);
        #1 expect_bit("bias_on through a one-cycle drop", bias_on, 1'b1);
        while (ready !== 1'b1 && cycles < CYCLE_LIMIT)
            next_cycle();
        expected_rises++;
        power_down();

        // reset in the middle of operation, away from an edge
        wake(3'd6, edges);
        expected_rises++;
        #3 rst_n = 1'b0;
        #1;
        expect_bit("bias_on at once in reset", bias_on, 1'b0);
        expect_bit("ready at once in reset", ready, 1'b0);
        expect_trim("at once in reset", trim, 4'd0);
        wait_cycles(2);
        enable = 1'b0;
        rst_n = 1'b1;
        wait_cycles(2);

        // move temp_code once at every point of the count
        for (int delay = 1; delay <= dut.WAKE_CYCLES + 2; delay++) begin
            late_step(delay);
            expected_rises++;
            wait_cycles(1);
        end

        // scramble temp_code through the wake-up window
        for (int round = 0; round < RANDOM_ROUNDS; round++) begin
            scrambled_wake(dut.WAKE_CYCLES + round % 7, round % 5 == 4);
            if (round % 5 != 4)
                expected_rises++;
            wait_cycles(1 + round % 3);
        end

        checks++;
        if (ready_rises < expected_rises)
            fail($sformatf("ready rose %0d times, expected at least %0d", ready_rises, expected_rises));
        $display("checks = %0d", checks);
        $display("ready_rises = %0d", ready_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
