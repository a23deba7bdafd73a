// Self-checking Icarus testbench for ldo_trim_ctrl: iverilog -g2012 -o build/rtl/tb tests/ldo_trim_ctrl_tb.sv rtl/ldo_trim_ctrl.sv
`timescale 1ns/1ps

module ldo_trim_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        force_code = 1'b0;
    logic [4:0]  code_in = 5'd0;
    logic        cmp;
    logic [4:0]  code;
    logic [31:0] sel;
    logic        half;
    logic        cmp_en;
    logic        cmp_clk;
    logic        done;

    int failures = 0;
    int offset_uv = 0;
    int strobe_clocks = 0;

    ldo_trim_ctrl dut (.*);

    // regulator stand-in, 3 mV steps, half a step low while half is high
    int vout_uv;
    always_comb begin
        vout_uv = 1_400_000 + 3000 * (int'(code) - 16) + offset_uv - (half ? 1500 : 0);
        cmp = vout_uv < 1_400_000;
    end

    always #500 clk = ~clk;

    always @(posedge clk)
        if (cmp_clk)
            strobe_clocks++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    function automatic int nearest_code(input int offset);
        int k;
        k = 16 + ((-offset >= 0) ? (-offset + 1500) / 3000 : -((offset + 1500) / 3000));
        if (k < 0) k = 0;
        if (k > 31) k = 31;
        return k;
    endfunction

    task automatic run_trim(input int offset);
        offset_uv = offset;
        strobe_clocks = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (5 * 16 + 2) begin
            @(negedge clk);
            check($onehot(sel), "sel not one-hot");
            check(half == !done && cmp_en == !done, "half or cmp_en out of step with done");
        end
        check(done, "done not set after five windows");
        check(!half && !cmp_en && !cmp_clk, "half, cmp_en or cmp_clk left high");
        check(strobe_clocks == 10, $sformatf("cmp_clk high for %0d clocks", strobe_clocks));
        check(code == nearest_code(offset),
              $sformatf("offset %0d uV: code %0d, nearest %0d", offset, code, nearest_code(offset)));
        check(sel == 32'd1 << code, "sel does not match code");
    endtask

    initial begin
        // reset state
        #100;
        check(code == 16 && sel == 32'd1 << 16, "reset code is not 16");
        check(!half && !cmp_en && !cmp_clk && !done, "outputs high in reset");
        #1900 rst_n = 1'b1;

        // offsets across the trim range and beyond, kept off the rounding points
        for (int offset = -52_000; offset <= 52_000; offset += 700)
            run_trim(offset);
        run_trim(1600);
        run_trim(-10_200);

        // forced code with the clock stopped
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        force clk = 1'b0;
        code_in = 5'd22;
        force_code = 1'b1;
        #10;
        check(code == 22 && sel == 32'd1 << 22, "force does not select code_in");
        check(!half && !cmp_en && !cmp_clk && !done, "force leaves half or cmp_en high");
        code_in = 5'd3;
        #10;
        check(sel == 32'd1 << 3, "force does not follow code_in");
        release clk;

        // force during a search holds half and cmp_en low
        force_code = 1'b0;
        offset_uv = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
        check(half && cmp_en, "search did not start");
        force_code = 1'b1;
        #1;
        check(!half && !cmp_en && !cmp_clk && sel == 32'd1 << 3, "force does not override a search");
        force_code = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
