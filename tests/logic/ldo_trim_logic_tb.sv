// Self-checking testbench of the trim logic driving the regulator's real-number model
`timescale 1ns/1ps

module ldo_trim_logic_tb;

    localparam int SETTLE_CLOCKS = 16;
    localparam int STROBE_CLOCKS = 2;
    localparam int BITS = 5;
    localparam int SEARCH_CLOCKS = BITS * SETTLE_CLOCKS;
    localparam int HALF_PERIOD_NS = 500;
    localparam logic [4:0] RESET_CODE = 5'd16;

    // The model is stepped every 10 ns instead of its 1 ns default, so that the bench runs in seconds. A code
    // step at 5 mA settles to within 1 uV in 4 us at either step, long before the strobe at 14 us.
    localparam real MODEL_STEP_NS = 10.0;

    // how closely VOUT must reach a code's settled level, two settle windows after a search or 20 us after a
    // forced code
    localparam real SETTLED_TOLERANCE_V = 10e-6;
    localparam int FORCE_SETTLE_NS = 20_000;

    // tester conditions
    real vin = 1.8;
    real vref = 1.0;
    real vtarget = 1.400;
    real iload = 5e-3;
    logic en = 1'b1;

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
    real         vout;

    ldo_trim_ctrl #(.SETTLE_CLOCKS(SETTLE_CLOCKS), .STROBE_CLOCKS(STROBE_CLOCKS)) trim (
        .clk(clk), .rst_n(rst_n), .start(start), .force_code(force_code), .code_in(code_in), .cmp(cmp),
        .code(code), .sel(sel), .half(half), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done)
    );

    ldo_model #(.STEP_NS(MODEL_STEP_NS)) model (
        .vin(vin), .vref(vref), .vtarget(vtarget), .iload(iload), .en(en), .sel(sel), .half(half),
        .cmp_en(cmp_en), .cmp_clk(cmp_clk), .vout(vout), .cmp_out(cmp)
    );

    // clock, stopped low
    bit clock_running = 1'b0;
    int clock_edges = 0;
    int strobe_edges = 0;

    initial forever begin
        #HALF_PERIOD_NS;
        clk = clock_running ? ~clk : 1'b0;
    end

    always @(posedge clk)
        clock_edges++;

    always @(posedge cmp_clk)
        strobe_edges++;

    // bookkeeping
    int failures = 0;
    int cases = 0;
    string case_name = "setup";

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0d us: %s", case_name, $time / 1000, what);
        end
    endtask

    // expected search, from the model's settled levels
    // The comparator is high when vtarget - vout > cmp_trip_v + offset, so a bit is kept when the trial code's
    // half-step level is below vtarget - cmp_trip_v - offset.
    function automatic bit keeps(input int trial_code, input real offset);
        return model.static_vout(trial_code, 1'b1) < vtarget - model.cmp_trip_v - offset;
    endfunction

    function automatic int expected_code(input real offset);
        for (int k = 31; k >= 1; k--)
            if (keeps(k, offset))
                return k;
        return 0;
    endfunction

    function automatic int expected_trial(input int window, input real offset);
        int trial = 0;
        for (int w = 0; w <= window; w++) begin
            trial |= 1 << (BITS - 1 - w);
            if (w < window && !keeps(trial, offset))
                trial &= ~(1 << (BITS - 1 - w));
        end
        return trial;
    endfunction

    task automatic check_reset_state(input string when);
        check(code == RESET_CODE && sel == 32'd1 << RESET_CODE,
              $sformatf("%s: code %0d, sel %h, expected the reset code 16", when, code, sel));
        check(half === 1'b0 && cmp_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
              $sformatf("%s: half %b cmp_en %b cmp_clk %b done %b, expected all low", when, half, cmp_en,
                        cmp_clk, done));
    endtask

    task automatic start_clock;
        if (!clock_running) begin
            clock_running = 1'b1;
            @(negedge clk);
        end
    endtask

    task automatic stop_clock;
        if (clock_running) begin
            @(negedge clk);
            clock_running = 1'b0;
        end
    endtask

    // one search
    // Start is raised half a clock before edge 0, the edge that samples it, and every output is checked half a
    // clock after each following edge. The event is "-", "reset:N" (reset between edges N and N+1, then a fresh
    // search), "start:N" (one more start pulse over edge N) or "hold:N" (start held high through edge N).
    task automatic run_search(input real offset, input string event_kind, input int event_clock);
        int want;
        int strobes_before;
        int final_code;

        model.cmp_offset_v = offset;
        want = expected_code(offset);
        start_clock();
        strobes_before = strobe_edges;

        start = 1'b1;
        for (int n = 0; n <= SEARCH_CLOCKS; n++) begin
            @(posedge clk);
            #(HALF_PERIOD_NS / 2);

            // asynchronous reset a quarter clock after an edge
            if (event_kind == "reset" && n == event_clock) begin
                rst_n = 1'b0;
                #1;
                check_reset_state($sformatf("reset at clock %0d", n));
                @(posedge clk);
                #1;
                check_reset_state("clock edge in reset");
                @(negedge clk);
                start = 1'b0;
                rst_n = 1'b1;
                #1;
                check_reset_state("after release");
                run_search(offset, "-", 0);
                return;
            end

            @(negedge clk);
            if (n > 0) begin
                int window = n / SETTLE_CLOCKS;
                int phase = n % SETTLE_CLOCKS;
                if (n < SEARCH_CLOCKS) begin
                    int trial = expected_trial(window, offset);
                    check(half === 1'b1 && cmp_en === 1'b1 && done === 1'b0,
                          $sformatf("clock %0d: half %b cmp_en %b done %b during the search", n, half, cmp_en, done));
                    check(code == trial, $sformatf("clock %0d, window %0d: trial code %0d, expected %0d",
                                                   n, window, code, trial));
                    check(cmp_clk === (phase >= SETTLE_CLOCKS - STROBE_CLOCKS),
                          $sformatf("clock %0d: cmp_clk %b, window phase %0d", n, cmp_clk, phase));
                end else begin
                    check(done === 1'b1, $sformatf("done %b %0d clocks after start", done, n));
                    check(half === 1'b0 && cmp_en === 1'b0 && cmp_clk === 1'b0,
                          $sformatf("half %b cmp_en %b cmp_clk %b with done", half, cmp_en, cmp_clk));
                end
            end else begin
                check(half === 1'b1 && cmp_en === 1'b1 && done === 1'b0 && cmp_clk === 1'b0,
                      $sformatf("after the start edge: half %b cmp_en %b done %b cmp_clk %b",
                                half, cmp_en, done, cmp_clk));
                check(code == 16, $sformatf("first trial code %0d, expected 16", code));
            end
            check(sel == 32'd1 << code, $sformatf("clock %0d: sel %h does not select code %0d", n, sel, code));

            // start input for the next edge
            if (event_kind == "start")
                start = (n + 1 == event_clock);
            else if (event_kind == "hold")
                start = (n + 1 <= event_clock);
            else
                start = 1'b0;
        end
        start = 1'b0;

        check(strobe_edges - strobes_before == BITS,
              $sformatf("%0d comparator strobes, expected %0d", strobe_edges - strobes_before, BITS));
        check(code == want, $sformatf("vtarget %.6f V, offset %.2f mV: code %0d, expected %0d",
                                      vtarget, offset * 1e3, code, want));
        $display("case %s: vtarget %.6f V, offset %.2f mV, code %0d, expected %0d", case_name, vtarget,
                 offset * 1e3, code, want);

        // result held, output settled at the full code
        final_code = code;
        repeat (2 * SETTLE_CLOCKS) @(negedge clk);
        check(done === 1'b1 && code == final_code && sel == 32'd1 << final_code && half === 1'b0,
              $sformatf("result not held: done %b code %0d half %b", done, code, half));
        check(strobe_edges - strobes_before == BITS, "comparator strobed after done");
        check(vout > model.static_vout(final_code, 1'b0) - SETTLED_TOLERANCE_V
              && vout < model.static_vout(final_code, 1'b0) + SETTLED_TOLERANCE_V,
              $sformatf("vout %.6f V, settled level of code %0d is %.6f V", vout, final_code,
                        model.static_vout(final_code, 1'b0)));
    endtask

    // forced code with the clock stopped
    task automatic run_forced;
        int edges;
        int strobes;
        int order[32];

        stop_clock();
        edges = clock_edges;
        strobes = strobe_edges;
        force_code = 1'b1;

        // alternate between the ends so that each code is a large step
        for (int i = 0; i < 16; i++) begin
            order[2 * i] = i;
            order[2 * i + 1] = 31 - i;
        end

        foreach (order[i]) begin
            int k = order[i];
            case_name = $sformatf("forced_code_%0d", k);
            code_in = k[4:0];
            #1;
            check(code == k && sel == 32'd1 << k, $sformatf("code %0d sel %h, expected %0d", code, sel, k));
            check(half === 1'b0 && cmp_en === 1'b0 && cmp_clk === 1'b0,
                  $sformatf("half %b cmp_en %b cmp_clk %b while forced", half, cmp_en, cmp_clk));
            #FORCE_SETTLE_NS;
            check(code == k && sel == 32'd1 << k && half === 1'b0 && cmp_en === 1'b0 && cmp_clk === 1'b0,
                  "forced outputs changed while waiting");
            check(vout > model.static_vout(k, 1'b0) - SETTLED_TOLERANCE_V
                  && vout < model.static_vout(k, 1'b0) + SETTLED_TOLERANCE_V,
                  $sformatf("vout %.6f V, settled level %.6f V", vout, model.static_vout(k, 1'b0)));
        end

        check(clock_edges == edges && strobe_edges == strobes, "clock or strobe edge while the clock was stopped");
        force_code = 1'b0;
        code_in = 5'd0;
    endtask

    // case file
    // One case a line: name, target, shift in V, comparator offset in V, event. The target is a voltage, or
    // edgeK, the target at which the search changes from code K-1 to K at the case's offset. The shift is added
    // to the target.
    task automatic run_case(input string path, input int line_number, input string name, input string target_word,
                            input real shift, input real offset, input string event_word);
        real target;
        int edge_code = -1;
        int event_clock = 0;
        string event_kind;

        if (target_word.len() > 4 && target_word.substr(0, 3) == "edge") begin
            if ($sscanf(target_word.substr(4, target_word.len() - 1), "%d", edge_code) != 1
                || edge_code < 1 || edge_code > 31)
                $fatal(1, "%s:%0d: no code from 1 to 31 in %s", path, line_number, target_word);
            target = model.static_vout(edge_code, 1'b1) + model.cmp_trip_v + offset;
        end else if ($sscanf(target_word, "%f", target) != 1 || target < 1.0 || target > 2.0) begin
            $fatal(1, "%s:%0d: target %s is neither edgeK nor a voltage", path, line_number, target_word);
        end

        event_kind = event_word;
        for (int i = 0; i < event_word.len(); i++)
            if (event_word[i] == ":") begin
                event_kind = event_word.substr(0, i - 1);
                if (i + 1 >= event_word.len()
                    || $sscanf(event_word.substr(i + 1, event_word.len() - 1), "%d", event_clock) != 1
                    || event_clock < 1 || event_clock > SEARCH_CLOCKS)
                    $fatal(1, "%s:%0d: event %s needs a clock from 1 to %0d", path, line_number, event_word,
                           SEARCH_CLOCKS);
            end
        if (!(event_word == "-" || (event_kind != event_word
                                    && (event_kind == "reset" || event_kind == "start" || event_kind == "hold"))))
            $fatal(1, "%s:%0d: unknown event %s", path, line_number, event_word);

        case_name = name;
        vtarget = target + shift;
        cases++;

        // an edge case must land on its own side of the boundary
        if (edge_code > 0)
            check(expected_code(offset) == (shift > 0.0 ? edge_code : edge_code - 1),
                  $sformatf("the case does not straddle boundary %0d: expected code %0d",
                            edge_code, expected_code(offset)));

        run_search(offset, event_kind, event_clock);
    endtask

    // Icarus 13 runs the code after a loop once more for every continue taken out of a block that declares
    // variables, so the loop below has no continue.
    task automatic run_cases(input string path);
        int file;
        string line;
        string name, target_word, event_word, extra;
        real shift, offset;
        int fields;
        int line_number = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the case file %s", path);

        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %s %f %f %s %s", name, target_word, shift, offset, event_word, extra);
            if (fields > 0 && name.substr(0, 0) != "#") begin
                if (fields != 5)
                    $fatal(1, "%s:%0d: expected name, target, shift, offset and event", path, line_number);
                run_case(path, line_number, name, target_word, shift, offset, event_word);
            end
        end
        $fclose(file);

        if (cases == 0)
            $fatal(1, "%s holds no cases", path);
    endtask

    // watchdog, well beyond the longest case file
    initial begin
        #100ms;
        $fatal(1, "testbench did not finish in 100 ms of simulated time");
    end

    initial begin
        string path;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");

        // reset with the clock stopped
        // The reset is driven non-blocking so that the flops, already waiting, see a falling edge at time zero.
        rst_n <= 1'b0;
        #1000;
        case_name = "power_on_reset";
        check_reset_state("reset with the clock stopped");
        rst_n = 1'b1;
        #1000;
        check_reset_state("released with the clock stopped");

        case_name = "forced";
        run_forced();

        run_cases(path);

        case_name = "forced_after_search";
        run_forced();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
