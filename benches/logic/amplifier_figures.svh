// Amplifier figures for the logic bench

// S21 at 24.125 GHz against trim code at tt, extracted, from hand runs of `signoff sim
// signoff/epicascode.toml sparam --corner tt` on copies of the project with the bench trim held at
// each code. The settling time is the slowest corner's, slow_hot, from bias_on until both stage
// currents stay within 2% (wakeup bench, extracted, every corner): 26.6 ns at tt, 25.3 ns at
// fast_cold, 25.9 ns at slow_cold, 29.0 ns at slow_hot.
localparam real BIAS_SETTLE_NS = 30.0;

function automatic real trim_gain_db(input logic [3:0] code);
    case (code)
        4'd0:  trim_gain_db = 24.150;
        4'd1:  trim_gain_db = 24.341;
        4'd2:  trim_gain_db = 24.518;
        4'd3:  trim_gain_db = 24.684;
        4'd4:  trim_gain_db = 24.839;
        4'd5:  trim_gain_db = 24.984;
        4'd6:  trim_gain_db = 25.121;
        4'd7:  trim_gain_db = 25.250;
        4'd8:  trim_gain_db = 25.372;
        4'd9:  trim_gain_db = 25.487;
        4'd10: trim_gain_db = 25.596;
        4'd11: trim_gain_db = 25.699;
        4'd12: trim_gain_db = 25.798;
        4'd13: trim_gain_db = 25.892;
        4'd14: trim_gain_db = 25.981;
        4'd15: trim_gain_db = 26.066;
        default: trim_gain_db = 0.0;
    endcase
endfunction
