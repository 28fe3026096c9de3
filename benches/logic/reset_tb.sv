// Controller reset with unknown inputs

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime CLOCK_NS = 20.0;
    localparam int SEED = 2026;
    localparam int RUN_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic [2:0] temp_code;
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

    always #(CLOCK_NS / 2) clk = ~clk;

    int   seed = SEED;
    int   samples = 0;
    logic [5:0] unknown = '0;

    function automatic string output_name(input int bit_index);
        if (bit_index == 5)
            return "bias_on";
        if (bit_index == 4)
            return "ready";
        return $sformatf("trim[%0d]", bit_index);
    endfunction

    // Mark every output bit that is X or Z
    task automatic sample(input string phase);
        logic [5:0] outputs;

        outputs = {bias_on, ready, trim};
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("%s is %b %s, at %0.1f ns", output_name(bit_index), outputs[bit_index],
                             phase, $realtime);
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    task automatic random_inputs();
        enable = $random(seed);
        temp_code = $random(seed);
    endtask

    task automatic unknown_inputs();
        enable = 1'bx;
        temp_code = 3'bxxx;
    endtask

    initial begin : stimulus
        // assert reset from an unknown level with unknown inputs
        unknown_inputs();
        #1 rst_n = 1'b0;
        #1 sample("just after reset");
        repeat (4) begin
            @(negedge clk);
            sample("in reset, unknown inputs");
        end

        // keep reset with random inputs
        repeat (4) begin
            @(negedge clk);
            random_inputs();
            sample("in reset, random inputs");
        end

        // release with known inputs
        @(negedge clk);
        random_inputs();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            sample("after reset");
            if (cycle % 9 == 0)
                random_inputs();
        end

        // reset again while running, with the inputs unknown
        #3;
        rst_n = 1'b0;
        unknown_inputs();
        #1 sample("at a second reset");
        repeat (4) begin
            @(negedge clk);
            sample("in a second reset");
        end
        @(negedge clk);
        random_inputs();
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            sample("after a second reset");
            random_inputs();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
