// ngspice d_cosim wrapper for ldo_trim_ctrl (Icarus, simulation="ivlng")
`timescale 1ns/1ps

// The shim maps the d_cosim node lists onto the vectors MSB first, so each concatenation below reads in the same
// order as the node list of the A-device. An Icarus port can carry at most 32 bits through the shim, so the outputs
// are split into the select lines and the status lines.
module ldo_trim_cosim (
    input  logic [9:0]  digital_in,
    output logic [31:0] select_out,
    output logic [8:0]  status_out
);

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       force_code;
    logic [4:0] code_in;
    logic       cmp;
    logic [4:0] code;
    logic [31:0] sel;
    logic       half;
    logic       cmp_en;
    logic       cmp_clk;
    logic       done;

    // node list: clk rst_n start force_code code_in4..code_in0 cmp
    assign {clk, rst_n, start, force_code, code_in, cmp} = digital_in;

    ldo_trim_ctrl trim (
        .clk(clk), .rst_n(rst_n), .start(start), .force_code(force_code), .code_in(code_in), .cmp(cmp),
        .code(code), .sel(sel), .half(half), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done)
    );

    // node list: sel0..sel31
    always_comb
        for (int i = 0; i < 32; i++)
            select_out[31 - i] = sel[i];

    // node list: code4..code0 half cmp_en cmp_clk done
    assign status_out = {code, half, cmp_en, cmp_clk, done};

endmodule
