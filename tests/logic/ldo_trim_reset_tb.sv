// Reset test of the trim logic in Icarus: no output bit may be unknown once the reset is asserted
`timescale 1ns/1ps

module ldo_trim_reset_tb;

    localparam int SCENARIOS = 8;
    localparam int OUTPUT_BITS = 5 + 32 + 4;

    int unknown_outputs = 0;
    int checks = 0;
    int finished = 0;

    function automatic string scenario_name(input int index);
        case (index)
            0: return "inputs_defined";
            1: return "clock_unknown";
            2: return "clock_floating";
            3: return "start_unknown";
            4: return "start_floating";
            5: return "clock_and_start_unknown";
            6: return "reset_after_unknown_state";
            7: return "forced_code_in_reset";
            default: return "none";
        endcase
    endfunction

    // Each scenario has its own copy of the logic, so that every one begins from the unknown state of time zero.
    for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
        logic        clk;
        logic        rst_n;
        logic        start;
        logic        force_code;
        logic [4:0]  code_in;
        logic        cmp;
        logic [4:0]  code;
        logic [31:0] sel;
        logic        half;
        logic        cmp_en;
        logic        cmp_clk;
        logic        done;

        ldo_trim_ctrl trim (
            .clk(clk), .rst_n(rst_n), .start(start), .force_code(force_code), .code_in(code_in), .cmp(cmp),
            .code(code), .sel(sel), .half(half), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done)
        );

        wire [OUTPUT_BITS-1:0] outputs = {code, sel, half, cmp_en, cmp_clk, done};

        task automatic check_known(input string when);
            int unknown = 0;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]))
                    unknown++;
            checks++;
            unknown_outputs += unknown;
            if (unknown != 0)
                $display("FAIL %s, %s: %0d unknown output bits (code %b sel %b half %b cmp_en %b cmp_clk %b done %b)",
                         scenario_name(index), when, unknown, code, sel, half, cmp_en, cmp_clk, done);
        endtask

        initial begin
            clk = 1'b0;
            start = 1'b0;
            force_code = 1'b0;
            code_in = 5'd0;
            cmp = 1'b0;
            case (index)
                1: clk = 1'bx;
                2: clk = 1'bz;
                3: start = 1'bx;
                4: start = 1'bz;
                5: begin clk = 1'bx; start = 1'bx; end
                7: begin force_code = 1'b1; code_in = 5'd9; end
                default: ;
            endcase

            // The reset is driven non-blocking so that the flops, already waiting, see a falling edge at time
            // zero. One scenario starts with the reset high and asserts it later, from the unknown state.
            if (index == 6) begin
                rst_n = 1'b1;
                #50 rst_n = 1'b0;
            end else begin
                rst_n <= 1'b0;
            end

            // clock stopped
            #100 check_known("reset asserted");
            #100 rst_n = 1'b1;
            #100 check_known("reset released");

            // clock and start to defined levels, then one clock edge with start low
            #100 begin
                clk = 1'b0;
                start = 1'b0;
            end
            #100 check_known("clock and start low");
            #100 clk = 1'b1;
            #100 check_known("first clock edge");
            #100 clk = 1'b0;
            #100 check_known("clock low again");
            finished++;
        end
    end

    initial begin
        #10_000;
        if (finished != SCENARIOS || checks != 5 * SCENARIOS)
            $fatal(1, "%0d of %0d scenarios finished with %0d checks", finished, SCENARIOS, checks);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
