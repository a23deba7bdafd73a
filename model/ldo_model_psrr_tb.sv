`timescale 1ns/1ps

// Supply-rejection testbench: a sine on VIN at code 16, VIN and VOUT written at fixed points of every period.
module ldo_model_psrr_tb #(
    parameter real STEP_NS = 1.0
);
    real vin, vout;
    real vin_dc, amplitude, frequency, load;
    real period_ns, sample_ns;
    int settle_periods, periods, samples_per_period, file;
    string path;

    logic [31:0] sel = 32'd1 << 16;
    logic cmp_out;

    ldo_model #(.STEP_NS(STEP_NS)) model (
        .vin(vin), .vref(1.0), .vtarget(1.4), .iload(load), .en(1'b1), .sel(sel), .half(1'b0),
        .cmp_en(1'b0), .cmp_clk(1'b0), .vout(vout), .cmp_out(cmp_out)
    );

    initial begin
        if (!$value$plusargs("vin=%g", vin_dc)) $fatal(1, "psrr_tb: no +vin");
        if (!$value$plusargs("amplitude=%g", amplitude)) $fatal(1, "psrr_tb: no +amplitude");
        if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "psrr_tb: no +frequency");
        if (!$value$plusargs("iload=%g", load)) $fatal(1, "psrr_tb: no +iload");
        if (!$value$plusargs("settle=%d", settle_periods)) $fatal(1, "psrr_tb: no +settle");
        if (!$value$plusargs("periods=%d", periods)) $fatal(1, "psrr_tb: no +periods");
        if (!$value$plusargs("samples=%d", samples_per_period)) $fatal(1, "psrr_tb: no +samples");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "psrr_tb: no +out");

        period_ns = 1e9 / frequency;
        sample_ns = period_ns / samples_per_period;
        vin = vin_dc;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "psrr_tb: cannot write %s", path);
        $fdisplay(file, "# frequency %.9e samples %0d", frequency, samples_per_period);
    end

    // supply sine, updated at the model's own step
    always #(STEP_NS) vin = vin_dc + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);

    initial begin
        #1;
        #(settle_periods * period_ns);
        repeat (periods * samples_per_period) begin
            $fdisplay(file, "%.12e %.12e %.12e", $realtime * 1e-9, vin, vout);
            #(sample_ns);
        end
        $fclose(file);
        $finish;
    end
endmodule
