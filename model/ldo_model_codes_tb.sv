`timescale 1ns/1ps

// Code sweep: every code with half low and high at one supply and load, each settled for 20 us.
module ldo_model_codes_tb;
    real vin, load, vout;
    logic [31:0] sel;
    logic half, cmp_out;

    ldo_model model (
        .vin(vin), .vref(1.0), .vtarget(1.4), .iload(load), .en(1'b1), .sel(sel), .half(half),
        .cmp_en(1'b0), .cmp_clk(1'b0), .vout(vout), .cmp_out(cmp_out)
    );

    initial begin
        if (!$value$plusargs("vin=%g", vin)) $fatal(1, "codes_tb: no +vin");
        if (!$value$plusargs("iload=%g", load)) $fatal(1, "codes_tb: no +iload");
        sel = 32'd1 << 16;
        half = 1'b0;
        #20000;
        for (int code = 0; code < 32; code++) begin
            for (int step = 0; step < 2; step++) begin
                sel = 32'd1 << code;
                half = step[0];
                #20000;
                $display("code %0d half %0d vout %.9f static %.9f", code, step, vout,
                         model.static_vout(code, step[0]));
            end
        end
        $finish;
    end
endmodule
