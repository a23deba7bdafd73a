// ngspice d_cosim wrapper for ldo_trim_ctrl (Icarus, simulation="ivlng")
`timescale 1ns/1ps

// The shim fills the ports in declaration order from the d_cosim node lists, first node on the MSB, so each
// concatenation below reads in the same order as the node list of the A-device. A port wider than 32 bits
// hangs the shim (it keeps one 32-bit word per port), so the 41 outputs are split into the select lines and
// the status lines. The A-device still has a single output list, select lines first.
module ldo_trim_cosim (
    input  logic [9:0]  digital_in,
    output logic [31:0] select_out,
    output logic [8:0]  status_out
);

    logic [9:0]  held_in;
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

    // The adc_bridge gives X while an input is between its thresholds, and both 0->X and X->1 are posedges,
    // so every clock edge would be seen twice. We keep the last valid level of each input instead. The update
    // is non-blocking so that a reset already low at time zero still reaches the flops as a falling edge.
    always_latch
        for (int i = 0; i < 10; i++)
            if (digital_in[i] === 1'b0 || digital_in[i] === 1'b1)
                held_in[i] <= digital_in[i];

    // node list: clk rst_n start force_code code_in4..code_in0 cmp
    assign {clk, rst_n, start, force_code, code_in, cmp} = held_in;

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
