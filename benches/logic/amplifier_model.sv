// Behavioural amplifier for the logic bench

`timescale 1ns / 1ps

module amplifier_model (
    input logic       bias_on,
    input logic [3:0] trim
);

    `include "amplifier_figures.svh"

    realtime bias_time = 0;
    realtime trim_time = 0;
    real     gain_db   = 0.0;

    // note when the bias came up and when the trim last moved
    always @(posedge bias_on) bias_time = $realtime;
    always @(trim) trim_time = $realtime;

    always @* gain_db = bias_on ? trim_gain_db(trim) : 0.0;

    // Settled means both the bias and the last trim step are older than the settling time.
    function automatic logic settled();
        return bias_on === 1'b1
            && $realtime - bias_time > BIAS_SETTLE_NS
            && $realtime - trim_time > BIAS_SETTLE_NS;
    endfunction

    function automatic realtime since_bias();
        return $realtime - bias_time;
    endfunction

    function automatic realtime since_trim();
        return $realtime - trim_time;
    endfunction

endmodule
