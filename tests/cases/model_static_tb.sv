`timescale 1ns/1ps

// Reads the parameter file given on +ldo_params and prints the settled output at code 16, half low.
module model_static_tb;
    real vout;
    logic cmp_out;

    ldo_model model (
        .vin(1.8), .vref(1.0), .vtarget(1.4), .iload(5e-3), .en(1'b1), .sel(32'd1 << 16), .half(1'b0),
        .cmp_en(1'b0), .cmp_clk(1'b0), .vout(vout), .cmp_out(cmp_out)
    );

    initial begin
        #2;
        $display("static %.9f", model.static_vout(16, 1'b0));
        $display("static_half %.9f", model.static_vout(16, 1'b1));
        $finish;
    end
endmodule
