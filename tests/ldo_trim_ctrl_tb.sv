// Self-checking Icarus testbench for ldo_trim_ctrl, run by make logic-smoke
`timescale 1ns/1ps

module ldo_trim_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n;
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
    int half_clocks = 0;
    int clock_edges = 0;

    ldo_trim_ctrl dut (.*);

    // regulator stand-in, 3 mV steps, half a step low while half is high
    int vout_uv;
    always_comb begin
        vout_uv = 1_400_000 + 3000 * (int'(code) - 16) + offset_uv - (half ? 1500 : 0);
        cmp = vout_uv < 1_400_000;
    end

    always #500 clk = ~clk;

    always @(posedge clk) begin
        clock_edges++;
        if (cmp_clk)
            strobe_clocks++;
        if (half)
            half_clocks++;
    end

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
        half_clocks = 0;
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
        check(half_clocks == 5 * 16, $sformatf("half high for %0d clocks", half_clocks));
        check(code == nearest_code(offset),
              $sformatf("offset %0d uV: code %0d, nearest %0d", offset, code, nearest_code(offset)));
        check(sel == 32'd1 << code, "sel does not match code");
    endtask

    initial begin
        int edges;

        // reset state with the clock still low
        // The reset is driven non-blocking so that the flops, already waiting, see a falling edge at time zero.
        rst_n <= 1'b0;
        #100;
        check(code == 16 && sel == 32'd1 << 16, "reset code is not 16");
        check(!half && !cmp_en && !cmp_clk && !done, "outputs high in reset");
        #1900 rst_n = 1'b1;

        // offsets across the trim range and beyond, kept off the rounding points (odd multiples of 1.5 mV)
        for (int offset = -52_050; offset <= 52_000; offset += 700)
            run_trim(offset);
        run_trim(1600);
        run_trim(-10_200);

        // end codes
        run_trim(-60_000);
        check(code == 31, $sformatf("top end: code %0d", code));
        run_trim(60_000);
        check(code == 0, $sformatf("bottom end: code %0d", code));

        // reset and forced code with the clock stopped
        @(negedge clk) force clk = 1'b0;
        edges = clock_edges;
        rst_n = 1'b0;
        #10;
        check(code == 16 && sel == 32'd1 << 16, "reset without a clock does not give code 16");
        check(!half && !cmp_en && !cmp_clk && !done, "outputs high in reset without a clock");
        rst_n = 1'b1;
        #10;
        code_in = 5'd22;
        force_code = 1'b1;
        #10;
        check(code == 22 && sel == 32'd1 << 22, "force does not select code_in");
        check(!half && !cmp_en && !cmp_clk && !done, "force leaves half, cmp_en or cmp_clk high");
        code_in = 5'd3;
        #10;
        check(sel == 32'd1 << 3, "force does not follow code_in");
        check(clock_edges == edges, "clock edge during the forced check");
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
        if (failures != 0)
            $fatal(1, "ldo_trim_ctrl testbench failed");
        $finish;
    end

endmodule
