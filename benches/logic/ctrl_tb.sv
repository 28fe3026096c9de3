// Controller bench around the amplifier model

`timescale 1ns / 1ps

module ctrl_tb;

    `include "amplifier_figures.svh"

    localparam realtime CLOCK_NS = 20.0;
    localparam int SEED = 24125;
    localparam int RANDOM_ROUNDS = 40;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORT_LIMIT = 20;
    localparam int HOLD_EDGES = 4;
    localparam int READY_LIMIT = 64;
    localparam int TOGGLE_EDGES = 24;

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
    logic       enable_last = 1'b0;
    logic       reset_last = 1'b1;
    logic [2:0] code_last = 3'd0;
    int         code_run = 0;
    logic [2:0] code_held = 3'd0;
    int         at_target_edges = 0;
    int         last_step_cycle = 0;
    int         bias_rise_cycle = 0;
    int         enable_rise_cycle = 0;
    logic       enable_from_reset = 1'b0;
    int         rise_gap = 0;
    int         rise_delay = 0;

    // edges from the first edge that samples enable high to the edge that raises ready
    int ready_after_enable_min = -1;
    int ready_after_enable_max = 0;
    int ready_after_reset_max = 0;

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
        logic [2:0] sampled_code;
        logic [3:0] was_trim, want, step;

        was_bias = bias_on;
        was_ready = ready;
        was_trim = trim;
        sampled_enable = enable;
        sampled_reset = rst_n;
        sampled_code = temp_code;
        cycles++;

        // target: a code counts from the fourth edge in a row that samples it
        if (sampled_reset === 1'b1) begin
            if (sampled_code === code_last) begin
                code_run++;
            end else begin
                code_last = sampled_code;
                code_run = 1;
            end
            if (code_run == HOLD_EDGES)
                code_held = code_last;
        end
        want = table_trim(code_held);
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
            reset_last = 1'b1;
            code_last = 3'd0;
            code_run = 0;
            code_held = 3'd0;
            at_target_edges = 0;
        end else begin
            // enable: note the first edge that samples it high
            if (sampled_enable && !enable_last) begin
                enable_rise_cycle = cycles;
                enable_from_reset = reset_last;
            end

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
                at_target_edges++;
            else
                at_target_edges = 0;
            expect_bit("ready", ready, sampled_enable && (was_ready || at_target_edges == dut.WAKE_CYCLES));
            if (!sampled_enable && was_ready === 1'b1) begin
                expect_bit("ready at power-down", ready, 1'b0);
                expect_bit("bias_on at power-down", bias_on, 1'b1);
            end

            if (ready === 1'b1 && was_ready !== 1'b1)
                check_ready_rise(want);
            enable_last = sampled_enable;
            reset_last = 1'b0;
        end
    end

    // Check the trim and the amplifier when ready rises
    task automatic check_ready_rise(input logic [3:0] want);
        ready_rises++;
        checks += 5;
        rise_gap = cycles - ((last_step_cycle > bias_rise_cycle) ? last_step_cycle : bias_rise_cycle);
        rise_delay = cycles - enable_rise_cycle;
        if (ready_after_enable_min < 0 || rise_delay < ready_after_enable_min)
            ready_after_enable_min = rise_delay;
        if (rise_delay > ready_after_enable_max)
            ready_after_enable_max = rise_delay;
        if (enable_from_reset && rise_delay > ready_after_reset_max)
            ready_after_reset_max = rise_delay;

        if (at_target_edges < dut.WAKE_CYCLES)
            fail($sformatf("ready after %0d cycles at target, expected %0d", at_target_edges, dut.WAKE_CYCLES));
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

    function automatic int code_distance(input logic [2:0] from, input logic [2:0] to);
        return (table_trim(to) > table_trim(from)) ? table_trim(to) - table_trim(from)
                                                   : table_trim(from) - table_trim(to);
    endfunction

    // Edges from enable to ready when temp_code moves once, first sampled at edge first_edge
    // (edge 0 samples enable first, a negative edge lies before it). A code taken after ready
    // has risen leaves it alone.
    function automatic int expected_delay(input int first_edge, input logic [2:0] from, input logic [2:0] to);
        int taken_edge;

        taken_edge = first_edge + HOLD_EDGES - 1;
        if (from == to || taken_edge <= 0 || taken_edge > dut.WAKE_CYCLES)
            return dut.WAKE_CYCLES;
        return taken_edge + code_distance(from, to) - 1 + dut.WAKE_CYCLES;
    endfunction

    // Hold temp_code at a code for some edges with enable steady, and note the edge on which trim moves
    task automatic hold_code(input logic [2:0] code, input int edges, output int moved);
        logic [3:0] start;
        logic       ready_before;

        start = trim;
        ready_before = ready;
        temp_code = code;
        moved = 0;
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            @(posedge clk);
            #1;
            expect_bit("ready while temp_code holds", ready, ready_before);
            if (moved == 0 && trim !== start)
                moved = edge_index;
        end
        next_cycle();
    endtask

    task automatic expect_moved(input string situation, input int moved, input int want);
        checks++;
        if (moved != want)
            fail($sformatf("trim moved on edge %0d %s, expected %0d", moved, situation, want));
    endtask

    // Give a new code three edges, one edge of the old code, then four edges, with the bias off
    task automatic hold_while_off(input logic [2:0] from, input logic [2:0] to);
        int moved;

        hold_code(from, HOLD_EDGES, moved);
        expect_trim("with the old code held", trim, table_trim(from));
        hold_code(to, HOLD_EDGES - 1, moved);
        expect_moved("with the bias off and a code held three edges", moved, 0);
        hold_code(from, 1, moved);
        expect_moved("with the bias off and the old code back for one edge", moved, 0);
        hold_code(to, HOLD_EDGES, moved);
        expect_moved("with the bias off and a code held four edges", moved, HOLD_EDGES);
        expect_trim("loaded on the fourth edge", trim, table_trim(to));
    endtask

    // Settle temp_code with the bias off, then count edges after the one that raises bias_on until ready
    task automatic wake(input logic [2:0] code, output int edges);
        int moved;

        hold_code(code, HOLD_EDGES, moved);
        expect_trim("held before enable", trim, table_trim(code));
        enable = 1'b1;
        @(posedge clk);
        #1;
        expect_bit("bias_on on the first edge", bias_on, 1'b1);
        expect_trim("on the first edge", trim, table_trim(code));
        edges = 0;
        while (ready !== 1'b1 && edges < READY_LIMIT) begin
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

    // Move temp_code while ready: a false start of three edges, then one code an edge from the fourth
    task automatic sweep(input logic [2:0] code);
        logic [2:0] from;
        logic [3:0] start, goal, previous, step;
        int         distance, edges, moved;

        from = code_held;
        hold_code(code, HOLD_EDGES - 1, moved);
        expect_moved("with ready and a code held three edges", moved, 0);
        hold_code(from, 1, moved);
        expect_moved("with ready and the old code back for one edge", moved, 0);

        start = trim;
        goal = table_trim(code);
        distance = code_distance(from, code);
        temp_code = code;
        edges = 0;
        while (trim !== goal && edges <= HOLD_EDGES + 16) begin
            previous = trim;
            @(posedge clk);
            #1 edges++;
            if (edges < HOLD_EDGES)
                step = previous;
            else
                step = (goal > previous) ? previous + 4'd1 : previous - 4'd1;
            checks++;
            if (trim !== step)
                fail($sformatf("trim went from %0d to %0d on edge %0d toward %0d", previous, trim, edges, goal));
            expect_bit("ready while trimming", ready, 1'b1);
        end
        checks++;
        if (edges != HOLD_EDGES - 1 + distance)
            fail($sformatf("trim took %0d edges from %0d to %0d, expected %0d",
                           edges, start, goal, HOLD_EDGES - 1 + distance));
        next_cycle();
    endtask

    // Flip temp_code between two codes every period edges, then return to the held code
    task automatic toggle(input logic [2:0] first, input logic [2:0] second, input int period);
        logic [2:0] held;
        logic [3:0] start;
        logic       ready_before;
        int         moved;

        held = code_held;
        start = trim;
        ready_before = ready;
        for (int edge_index = 0; edge_index < TOGGLE_EDGES; edge_index++) begin
            temp_code = ((edge_index / period) % 2 == 0) ? first : second;
            @(posedge clk);
            #1;
            expect_trim($sformatf("with temp_code toggling every %0d edges", period), trim, start);
            expect_bit("ready while temp_code toggles", ready, ready_before);
            next_cycle();
        end
        hold_code(held, HOLD_EDGES, moved);
        expect_moved("back at the held code", moved, 0);
    endtask

    // Toggle at a bin edge and between two other codes, every one, two and three edges
    task automatic toggles(input logic [2:0] held);
        for (int period = 1; period < HOLD_EDGES; period++) begin
            toggle(held + 3'd1, held, period);
            toggle(held, held - 3'd1, period);
            toggle(held + 3'd2, held + 3'd4, period);
        end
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
        while (ready !== 1'b1 && edges < READY_LIMIT) begin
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

    // Wake up with temp_code moving from one code to another, first sampled at edge first_edge
    task automatic wake_across_change(input logic [2:0] from, input logic [2:0] to, input int first_edge);
        int moved, rises;

        hold_code(from, HOLD_EDGES, moved);
        rises = ready_rises;
        if (first_edge < 0) begin
            temp_code = to;
            wait_cycles(-first_edge);
            enable = 1'b1;
        end else begin
            enable = 1'b1;
            wait_cycles(first_edge);
            temp_code = to;
        end
        expect_ready($sformatf("with temp_code from %0d to %0d at edge %0d of enable", from, to, first_edge));
        checks++;
        if (ready_rises != rises + 1)
            fail($sformatf("ready rose %0d times in one wake-up", ready_rises - rises));
        else if (rise_delay != expected_delay(first_edge, from, to))
            fail($sformatf("ready %0d edges after enable with temp_code from %0d to %0d at edge %0d, expected %0d",
                           rise_delay, from, to, first_edge, expected_delay(first_edge, from, to)));
        power_down();
    endtask

    // Release reset with enable already high
    task automatic wake_from_reset(input logic [2:0] code);
        rst_n = 1'b0;
        temp_code = code;
        enable = 1'b1;
        wait_cycles(2);
        rst_n = 1'b1;
        expect_ready($sformatf("with enable high from reset release at temp_code %0d", code));
        checks++;
        if (!enable_from_reset)
            fail("the wake-up after reset was not counted from reset release");
        else if (rise_delay != expected_delay(0, 3'd0, code))
            fail($sformatf("ready %0d edges after reset release at temp_code %0d, expected %0d",
                           rise_delay, code, expected_delay(0, 3'd0, code)));
        power_down();
    endtask

    initial begin : stimulus
        int edges;
        int expected_rises;

        $display("logic bench: WAKE_CYCLES %0d, HOLD_EDGES %0d, settling %0.1f ns, clock %0.1f ns",
                 dut.WAKE_CYCLES, HOLD_EDGES, BIAS_SETTLE_NS, CLOCK_NS);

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

        // hold a new temp_code with the bias off
        hold_while_off(3'd3, 3'd4);
        hold_while_off(3'd4, 3'd3);
        hold_while_off(3'd0, 3'd7);
        hold_while_off(3'd7, 3'd0);
        hold_while_off(3'd2, 3'd5);

        // toggle temp_code with the bias off
        toggles(3'd5);

        // track temp_code while ready
        wake(3'd0, edges);
        expected_rises++;
        sweep(3'd7);
        sweep(3'd0);
        sweep(3'd5);
        sweep(3'd4);
        sweep(3'd3);

        // toggle temp_code while ready
        toggles(3'd3);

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

        // move temp_code across the whole table just before and just after enable
        for (int first_edge = -HOLD_EDGES - 1; first_edge <= dut.WAKE_CYCLES + 1; first_edge++) begin
            wake_across_change(3'd0, 3'd7, first_edge);
            wake_across_change(3'd7, 3'd0, first_edge);
            wake_across_change(3'd3, 3'd4, first_edge);
            expected_rises += 3;
        end

        // keep enable high through reset release
        for (int code = 0; code < 8; code++) begin
            wake_from_reset(code);
            expected_rises++;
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
        $display("ready_after_enable_min = %0d", (ready_after_enable_min < 0) ? 0 : ready_after_enable_min);
        $display("ready_after_enable_max = %0d", ready_after_enable_max);
        $display("ready_after_reset_max = %0d", ready_after_reset_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
