// epicascode bias controller

module epicascode_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] temp_code,
    output logic       bias_on,
    output logic [3:0] trim,
    output logic       ready
);

    // Trim code for each temp_code, from code 7 down to code 0, and the wake-up count in clock
    // cycles. The README gives the reason for each entry. The count is four times the slowest
    // corner's settling of the stage currents after bias_on (29 ns at slow_hot, wakeup bench).
    localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10, 4'd8, 4'd7, 4'd5, 4'd4, 4'd2};
    localparam int WAKE_CYCLES = 6;

    localparam int SETTLE_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(WAKE_CYCLES - 1);

    logic                   enable_last;
    logic [SETTLE_BITS-1:0] settle;
    logic [3:0]             target;
    logic                   at_target;
    logic                   settled;

    assign target    = TRIM_TABLE[4*temp_code +: 4];
    assign at_target = (trim == target);
    assign settled   = bias_on && at_target && (settle == SETTLE_LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_last <= 1'b0;
            bias_on     <= 1'b0;
            trim        <= 4'd0;
            settle      <= '0;
            ready       <= 1'b0;
        end else begin
            enable_last <= enable;

            // hold the bias one cycle past the edge that drops ready
            bias_on <= enable || enable_last;

            // load the table with no current, else step one code
            if (!bias_on)
                trim <= target;
            else if (trim < target)
                trim <= trim + 4'd1;
            else if (trim > target)
                trim <= trim - 4'd1;

            // restart the count on power-up, power-down and every trim step
            if (!enable || !bias_on || !at_target)
                settle <= '0;
            else if (settle != SETTLE_LAST)
                settle <= settle + 1'b1;

            // raise ready after a full count, drop it on the first edge without enable
            ready <= enable && (ready || settled);
        end
    end

endmodule
