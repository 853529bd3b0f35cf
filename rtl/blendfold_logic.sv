// blendfold encoder and ready logic

module blendfold_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_good,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    output logic [5:0]  code,
    output logic        ready
);

    logic [4:0] edges;
    logic [1:0] bias_sync;
    logic       live_n;
    logic [4:0] ones;
    logic [1:0] coarse_ones;
    logic [4:0] position;
    logic signed [7:0] window;
    logic signed [7:0] msb_numerator;
    logic signed [2:0] msb;
    logic [5:0] encoded;
    logic       ready_next;

    // Low bias_good clears the synchroniser, ready and code at once, so a
    // supply ramp with en high and clk stopped can never show ready.
    assign live_n = en & bias_good;

    // Count sixteen falling edges after en rises
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            edges <= '0;
        else if (edges != 5'd16)
            edges <= edges + 5'd1;
    end

    // Synchronise the release of bias_good
    always_ff @(negedge clk or negedge live_n) begin
        if (!live_n)
            bias_sync <= '0;
        else
            bias_sync <= {bias_sync[0], 1'b1};
    end

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        count_ones = '0;
        for (int i = 0; i < 16; i++)
            count_ones = count_ones + 5'(bits[i]);
    endfunction

    // Fine position from the thermometer count
    assign ones = count_ones(fine);
    assign coarse_ones = 2'(count_ones({13'd0, coarse}));
    assign position = fine[0] ? ones - 5'd1 : 5'd31 - ones;

    // Pick the fold from the coarse count, centred on the fine position. The
    // end folds' window sits 4 LSB further out, because beyond the range the
    // fine crossings lose their outer neighbours and drift by about 2 LSB.
    assign window = coarse_ones == 2'd0 ? 8'sd19 : coarse_ones == 2'd3 ? 8'sd27 : 8'sd23;
    assign msb_numerator = 8'sd16 * $signed({6'd0, coarse_ones}) + window - $signed({3'd0, position});
    assign msb = 3'(msb_numerator >>> 5);
    assign encoded = msb < 0 ? 6'd0 : msb > 1 ? 6'd63 : {msb == 1, position};

    assign ready_next = (edges >= 5'd15) & bias_sync[1];

    // Register code and ready on the falling edge
    always_ff @(negedge clk or negedge live_n) begin
        if (!live_n) begin
            ready <= 1'b0;
            code  <= '0;
        end else begin
            ready <= ready_next;
            code  <= ready_next ? encoded : 6'd0;
        end
    end

endmodule
