// Trim search for the regulator's 5-bit output code.
// A start pulse runs a successive-approximation search from the top bit. Each trial code is applied with half high
// for a settle window, the comparator is strobed over the last clocks of the window, and the bit is kept when cmp is
// high (VOUT below target), so the search ends on the nearest code. In use, force_code puts code_in on sel and code
// with no clock at all, and an asynchronous reset leaves the mid code (16) in place.

module ldo_trim_ctrl #(
    parameter int SETTLE_CLOCKS = 16,
    parameter int STROBE_CLOCKS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        force_code,
    input  logic [4:0]  code_in,
    input  logic        cmp,
    output logic [4:0]  code,
    output logic [31:0] sel,
    output logic        half,
    output logic        cmp_en,
    output logic        cmp_clk,
    output logic        done
);

    localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS);
    localparam logic [4:0] MID_CODE = 5'd16;

    logic                  busy;
    logic                  strobe;
    logic [2:0]            bit_index;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            trial;
    logic [4:0]            result;

    wire window_end = (count == COUNT_BITS'(SETTLE_CLOCKS - 1));
    wire strobe_begin = (count == COUNT_BITS'(SETTLE_CLOCKS - 1 - STROBE_CLOCKS));
    wire [4:0] kept = cmp ? trial : (trial & ~(5'd1 << bit_index));

    // search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd4;
            count     <= '0;
            trial     <= MID_CODE;
            result    <= MID_CODE;
        end else if (start && !busy) begin
            busy      <= 1'b1;
            strobe    <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd4;
            count     <= '0;
            trial     <= MID_CODE;
        end else if (busy) begin
            count <= count + 1'b1;

            if (strobe_begin)
                strobe <= 1'b1;

            if (window_end) begin
                strobe <= 1'b0;
                count  <= '0;
                if (bit_index == 3'd0) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    result <= kept;
                    trial  <= kept;
                end else begin
                    bit_index <= bit_index - 1'b1;
                    trial     <= kept | (5'd1 << (bit_index - 1'b1));
                end
            end
        end
    end

    // outputs
    always_comb begin
        if (force_code)
            code = code_in;
        else if (busy)
            code = trial;
        else
            code = result;

        sel = 32'd1 << code;
        half = busy && !force_code;
        cmp_en = busy && !force_code;
        cmp_clk = strobe && !force_code;
    end

endmodule
