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
    // cycles. The README gives the reason for each entry. The count was four times the stage
    // currents' settling after bias_on at slow_hot. bias_ctrl's filtered output gate, now 20 ns,
    // has since slowed that to about 97 ns at slow_cold, so the count leaves 1.2 times the settling
    // and the wakeup_ready row holds the rest.
    localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10, 4'd8, 4'd7, 4'd5, 4'd4, 4'd2};
    localparam int WAKE_CYCLES = 6;

    // A new temp_code moves the target on the fourth edge in a row that samples it, so a code that
    // flips at a bin edge leaves the trim and ready alone.
    localparam int HOLD_CYCLES = 4;

    localparam int SETTLE_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(WAKE_CYCLES - 1);

    localparam int HOLD_BITS = $clog2(HOLD_CYCLES);
    localparam logic [HOLD_BITS-1:0] HOLD_LAST = HOLD_BITS'(HOLD_CYCLES - 2);
    localparam logic [HOLD_BITS-1:0] HOLD_FULL = HOLD_BITS'(HOLD_CYCLES - 1);

    logic [2:0]             code_seen;
    logic [HOLD_BITS-1:0]   hold_count;
    logic [2:0]             code_held;
    logic                   code_steady;
    logic                   code_taken;
    logic [2:0]             code_next;
    logic                   enable_last;
    logic [SETTLE_BITS-1:0] settle;
    logic [3:0]             target;
    logic                   at_target;
    logic                   settled;

    // The target follows code_held as it stands after this edge, so the trim moves on the same
    // edge that takes a new code.
    assign code_steady = (temp_code == code_seen);
    assign code_taken  = code_steady && (hold_count == HOLD_LAST);
    assign code_next   = code_taken ? code_seen : code_held;

    assign target    = TRIM_TABLE[4*code_next +: 4];
    assign at_target = (trim == target);
    assign settled   = bias_on && at_target && (settle == SETTLE_LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_seen   <= 3'd0;
            hold_count  <= '0;
            code_held   <= 3'd0;
            enable_last <= 1'b0;
            bias_on     <= 1'b0;
            trim        <= 4'd0;
            settle      <= '0;
            ready       <= 1'b0;
        end else begin
            // count the edges that sample the same temp_code
            if (!code_steady) begin
                code_seen  <= temp_code;
                hold_count <= '0;
            end else if (hold_count != HOLD_FULL) begin
                hold_count <= hold_count + 1'b1;
            end
            code_held <= code_next;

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
