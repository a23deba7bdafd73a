`timescale 1ns/1ps

// Real-number model of the regulator for logic benches and supply-rejection checks.
// The loop is a small state space integrated with a fixed forward-Euler step: the supply filter's gate node,
// the reference after its soft start, C_EA behind its zero resistor, the pass current behind the PG pole, the
// VIN and VOUT that PG has settled to, VOUT on the output capacitance, and a high-pass state for VIN's coupling
// into FB. Its values are extracted from block simulations at one corner (tools/model_bench.py) and read from
// the file named by +ldo_params; between the 2 and 10 mA extraction points they are interpolated linearly in
// the load current. The comparator decides on cmp_clk.

module ldo_model #(
    parameter real STEP_NS = 1.0
) (
    input  real         vin,
    input  real         vref,
    input  real         vtarget,
    input  real         iload,
    input  logic        en,
    input  logic [31:0] sel,
    input  logic        half,
    input  logic        cmp_en,
    input  logic        cmp_clk,
    output real         vout,
    output logic        cmp_out
);

    localparam real PI = 3.14159265358979;
    localparam real LOAD_CAP = 50e-12;
    localparam real LOAD_VOLTAGE = 1.4;
    localparam real LOW_LOAD = 2e-3;
    localparam real HIGH_LOAD = 10e-3;

    // Not extracted: the soft-start RC of ldo_bias (75 kOhm, 200 pF), its discharge while disabled, and the
    // sink current limit (about 15 mA out). They only shape enable and start-up.
    localparam real SOFT_START_TAU = 15e-6;
    localparam real DISCHARGE_TAU = 2e-6;
    localparam real CURRENT_LIMIT = 15e-3;

    localparam int PARAM_COUNT = 39;

    // extracted parameters
    real vin_nominal_v;
    real filter_pole_hz, filter_gain, filter_floor;
    real ea_cap_2ma_f, ea_cap_10ma_f;
    real ea_zero_ohm;
    real ea_gm_2ma_s, ea_gm_10ma_s;
    real ea_ro_2ma_ohm, ea_ro_10ma_ohm;
    real ea_vfilt_gm_2ma_s, ea_vfilt_gm_10ma_s;
    real ea_vin_gm_2ma_s, ea_vin_gm_10ma_s;
    real ea_offset_2ma_v, ea_offset_10ma_v;
    real ea_out_2ma_v, ea_out_10ma_v;
    real drive_gm_2ma_s, drive_gm_10ma_s;
    real drive_vin_gm_2ma_s, drive_vin_gm_10ma_s;
    real pg_pole_2ma_hz, pg_pole_10ma_hz;
    real pg_vin_gm_2ma_s, pg_vin_gm_10ma_s;
    real pg_vout_gm_2ma_s, pg_vout_gm_10ma_s;
    real pass_gds_2ma_s, pass_gds_10ma_s;
    real vout_2ma_v, vout_10ma_v;
    real out_cap_f, vin_out_cap_f;
    real ladder_vin_tau_s, ladder_vin_pole_hz;
    real cmp_trip_v;
    real ref_vfilt_coupling;
    real ladder_ratio [0:31][0:1];

    // extra comparator offset, set by a testbench
    real cmp_offset_v = 0.0;

    // states
    real gate_v;
    real ladder_v;
    real ref_v;
    real ea_cap_v;
    real pass_i;
    real pg_vin_v;
    real pg_vout_v;
    real out_v;

    // EA_OUT, from C_EA and the amplifier current through the zero resistor
    real ea_v;

    // VIN one step back, for its capacitive coupling into VOUT, and VFILT's, for its coupling into VREF_SS
    real vin_before;
    real filter_before;

    bit loaded = 0;
    bit started = 0;
    int last_code = 16;

    // parameter file

    bit [PARAM_COUNT-1:0] seen = '0;
    bit [63:0] taps = '0;

    task automatic take(input string name, input real value);
        int code, step;
        string digits;
        if (name == "vin_nominal_v") begin vin_nominal_v = value; seen[0] = 1; end
        else if (name == "filter_pole_hz") begin filter_pole_hz = value; seen[1] = 1; end
        else if (name == "filter_gain") begin filter_gain = value; seen[2] = 1; end
        else if (name == "ea_cap_2ma_f") begin ea_cap_2ma_f = value; seen[3] = 1; end
        else if (name == "ea_gm_2ma_s") begin ea_gm_2ma_s = value; seen[4] = 1; end
        else if (name == "ea_gm_10ma_s") begin ea_gm_10ma_s = value; seen[5] = 1; end
        else if (name == "ea_ro_2ma_ohm") begin ea_ro_2ma_ohm = value; seen[6] = 1; end
        else if (name == "ea_ro_10ma_ohm") begin ea_ro_10ma_ohm = value; seen[7] = 1; end
        else if (name == "ea_vfilt_gm_2ma_s") begin ea_vfilt_gm_2ma_s = value; seen[8] = 1; end
        else if (name == "ea_vfilt_gm_10ma_s") begin ea_vfilt_gm_10ma_s = value; seen[9] = 1; end
        else if (name == "ea_offset_2ma_v") begin ea_offset_2ma_v = value; seen[10] = 1; end
        else if (name == "ea_offset_10ma_v") begin ea_offset_10ma_v = value; seen[11] = 1; end
        else if (name == "ea_out_2ma_v") begin ea_out_2ma_v = value; seen[12] = 1; end
        else if (name == "ea_out_10ma_v") begin ea_out_10ma_v = value; seen[13] = 1; end
        else if (name == "drive_gm_2ma_s") begin drive_gm_2ma_s = value; seen[14] = 1; end
        else if (name == "drive_gm_10ma_s") begin drive_gm_10ma_s = value; seen[15] = 1; end
        else if (name == "drive_vin_gm_2ma_s") begin drive_vin_gm_2ma_s = value; seen[16] = 1; end
        else if (name == "drive_vin_gm_10ma_s") begin drive_vin_gm_10ma_s = value; seen[17] = 1; end
        else if (name == "pg_pole_2ma_hz") begin pg_pole_2ma_hz = value; seen[18] = 1; end
        else if (name == "pg_pole_10ma_hz") begin pg_pole_10ma_hz = value; seen[19] = 1; end
        else if (name == "pass_gds_2ma_s") begin pass_gds_2ma_s = value; seen[20] = 1; end
        else if (name == "pass_gds_10ma_s") begin pass_gds_10ma_s = value; seen[21] = 1; end
        else if (name == "vout_2ma_v") begin vout_2ma_v = value; seen[22] = 1; end
        else if (name == "vout_10ma_v") begin vout_10ma_v = value; seen[23] = 1; end
        else if (name == "out_cap_f") begin out_cap_f = value; seen[24] = 1; end
        else if (name == "cmp_trip_v") begin cmp_trip_v = value; seen[25] = 1; end
        else if (name == "ladder_vin_tau_s") begin ladder_vin_tau_s = value; seen[26] = 1; end
        else if (name == "ladder_vin_pole_hz") begin ladder_vin_pole_hz = value; seen[27] = 1; end
        else if (name == "filter_floor") begin filter_floor = value; seen[28] = 1; end
        else if (name == "ea_cap_10ma_f") begin ea_cap_10ma_f = value; seen[29] = 1; end
        else if (name == "ea_vin_gm_2ma_s") begin ea_vin_gm_2ma_s = value; seen[30] = 1; end
        else if (name == "ea_vin_gm_10ma_s") begin ea_vin_gm_10ma_s = value; seen[31] = 1; end
        else if (name == "ea_zero_ohm") begin ea_zero_ohm = value; seen[32] = 1; end
        else if (name == "pg_vin_gm_2ma_s") begin pg_vin_gm_2ma_s = value; seen[33] = 1; end
        else if (name == "pg_vin_gm_10ma_s") begin pg_vin_gm_10ma_s = value; seen[34] = 1; end
        else if (name == "pg_vout_gm_2ma_s") begin pg_vout_gm_2ma_s = value; seen[35] = 1; end
        else if (name == "pg_vout_gm_10ma_s") begin pg_vout_gm_10ma_s = value; seen[36] = 1; end
        else if (name == "vin_out_cap_f") begin vin_out_cap_f = value; seen[37] = 1; end
        else if (name == "ref_vfilt_coupling") begin ref_vfilt_coupling = value; seen[38] = 1; end
        else begin
            // ladder taps are named ladder_cNN_hH
            if (name.len() == 13 && name.substr(0, 7) == "ladder_c" && name.substr(11, 11) == "h") begin
                digits = name.substr(8, 9);
                code = digits.atoi();
                digits = name.substr(12, 12);
                step = digits.atoi();
                if (name.substr(10, 10) != "_" || code > 31 || step > 1 ||
                    !(name.substr(12, 12) == "0" || name.substr(12, 12) == "1"))
                    $fatal(1, "ldo_model: unknown parameter %s", name);
                ladder_ratio[code][step] = value;
                taps[2 * code + step] = 1;
            end else begin
                $fatal(1, "ldo_model: unknown parameter %s", name);
            end
        end
    endtask

    task automatic load_parameters();
        string path, line, name, rest;
        int file, count, hash;
        real value;
        if (!$value$plusargs("ldo_params=%s", path))
            $fatal(1, "ldo_model: no +ldo_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ldo_model: cannot read %s", path);

        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (hash < 0 && line[i] == "#")
                    hash = i;
            if (hash == 0)
                line = "";
            else if (hash > 0)
                line = line.substr(0, hash - 1);
            name = "";
            rest = "";
            count = $sscanf(line, "%s %g %s", name, value, rest);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "ldo_model: garbled line in %s: %s", path, line);
            take(name, value);
        end
        $fclose(file);

        if (seen != '1 || taps != '1)
            $fatal(1, "ldo_model: %s lacks parameters (named %b, ladder %b)", path, seen, taps);
        loaded = 1;
    endtask

    // load interpolation

    function automatic real at_load(input real low, input real high);
        real fraction;
        fraction = (iload - LOW_LOAD) / (HIGH_LOAD - LOW_LOAD);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return low + fraction * (high - low);
    endfunction

    function automatic real load_resistance();
        return LOAD_VOLTAGE / (iload > 1e-6 ? iload : 1e-6);
    endfunction

    function automatic real ratio(input int code, input bit half_step);
        return ladder_ratio[code][half_step ? 1 : 0];
    endfunction

    // settled output

    function automatic real static_vout(input int code, input bit half_step);
        real gm, go, gd, gvin, gds, gvf, gvi, offset, vout_op, load_g, supply, loop_g;
        gm = at_load(ea_gm_2ma_s, ea_gm_10ma_s);
        go = 1.0 / at_load(ea_ro_2ma_ohm, ea_ro_10ma_ohm);
        gd = at_load(drive_gm_2ma_s, drive_gm_10ma_s);
        gvin = at_load(drive_vin_gm_2ma_s, drive_vin_gm_10ma_s);
        gds = at_load(pass_gds_2ma_s, pass_gds_10ma_s);
        gvf = at_load(ea_vfilt_gm_2ma_s, ea_vfilt_gm_10ma_s);
        gvi = at_load(ea_vin_gm_2ma_s, ea_vin_gm_10ma_s);
        offset = at_load(ea_offset_2ma_v, ea_offset_10ma_v);
        vout_op = at_load(vout_2ma_v, vout_10ma_v);
        load_g = 1.0 / load_resistance();
        supply = vin - vin_nominal_v;

        // amplifier and output node balanced at once; go/gd is EA_OUT's pull on the output current
        loop_g = go / gd;
        return (gm * (vref - offset) + (gvf * filter_gain + gvi) * supply
                + loop_g * ((load_g + gds) * vout_op + gvin * supply))
               / (gm * ratio(code, half_step) + loop_g * (load_g + gds));
    endfunction

    // present code from the one-hot select; FB holds its tap while no line or several are high

    function automatic int selected_code();
        if (sel == (32'd1 << last_code))
            return last_code;
        if ($countones(sel) == 1)
            for (int i = 0; i < 32; i++)
                if (sel[i]) return i;
        return last_code;
    endfunction

    // small-signal values at the present load, refreshed only when the load changes
    real cached_load = -1.0;
    real gm, go, gvf, gvi, ea_cap, offset, ea_op, gd, gvin, pg_pole, pg_vin_gm, pg_vout_gm, gds, vout_op, load_r;
    real ea_off;

    task automatic refresh();
        cached_load = iload;
        gm = at_load(ea_gm_2ma_s, ea_gm_10ma_s);
        go = 1.0 / at_load(ea_ro_2ma_ohm, ea_ro_10ma_ohm);
        gvf = at_load(ea_vfilt_gm_2ma_s, ea_vfilt_gm_10ma_s);
        gvi = at_load(ea_vin_gm_2ma_s, ea_vin_gm_10ma_s);
        ea_cap = at_load(ea_cap_2ma_f, ea_cap_10ma_f);
        offset = at_load(ea_offset_2ma_v, ea_offset_10ma_v);
        ea_op = at_load(ea_out_2ma_v, ea_out_10ma_v);
        gd = at_load(drive_gm_2ma_s, drive_gm_10ma_s);
        gvin = at_load(drive_vin_gm_2ma_s, drive_vin_gm_10ma_s);
        pg_pole = at_load(pg_pole_2ma_hz, pg_pole_10ma_hz);
        pg_vin_gm = at_load(pg_vin_gm_2ma_s, pg_vin_gm_10ma_s);
        pg_vout_gm = at_load(pg_vout_gm_2ma_s, pg_vout_gm_10ma_s);
        gds = at_load(pass_gds_2ma_s, pass_gds_10ma_s);
        vout_op = at_load(vout_2ma_v, vout_10ma_v);
        load_r = load_resistance();

        // EA_OUT where the pass current is zero, where the amplifier is parked while disabled
        ea_off = ea_op - vout_op / load_r / gd;
    endtask

    // time step

    task automatic advance();
        real dt, filter_out, coupled, ea_current, drive_current, out_current, fb;
        int code;

        dt = STEP_NS * 1e-9;
        if (iload != cached_load)
            refresh();
        code = selected_code();
        last_code = code;

        if (!started) begin
            started = 1;
            gate_v = vin;
            ladder_v = vin;
            pg_vin_v = vin;
            vin_before = vin;
            filter_before = filter_gain * (vin - vin_nominal_v);
            if (en === 1'b1) begin
                ref_v = vref;
                out_v = static_vout(code, half);
                pass_i = out_v / load_r;
                ea_v = ea_op + (pass_i - vout_op / load_r - gvin * (vin - vin_nominal_v)
                                + gds * (out_v - vout_op)) / gd;
            end else begin
                ref_v = 0.0;
                out_v = 0.0;
                pass_i = 0.0;
                ea_v = ea_off;
            end
            ea_cap_v = ea_v;
            pg_vout_v = out_v;
        end

        // supply filter
        gate_v += dt * 2.0 * PI * filter_pole_hz * (vin - gate_v);
        filter_out = filter_floor * (vin - vin_nominal_v) + (filter_gain - filter_floor) * (gate_v - vin_nominal_v);

        // VIN's coupling into FB through the ladder's switches, a high-pass with slope tau
        ladder_v += dt * 2.0 * PI * ladder_vin_pole_hz * (vin - ladder_v);
        coupled = ladder_vin_tau_s * 2.0 * PI * ladder_vin_pole_hz * (vin - ladder_v);

        if (en === 1'b1) begin
            // reference soft start, with VFILT's step through the pair's Cgd
            ref_v += dt / SOFT_START_TAU * (vref - ref_v) + ref_vfilt_coupling * (filter_out - filter_before);

            // error amplifier into C_EA through the zero resistor, with ro across both
            fb = ladder_ratio[code][half === 1'b1] * out_v + coupled;
            ea_current = (gm * (ref_v - fb - offset) - go * (ea_cap_v - ea_op) + gvf * filter_out
                          + gvi * (vin - vin_nominal_v)) / (1.0 + go * ea_zero_ohm);
            ea_v = ea_cap_v + ea_zero_ohm * ea_current;
            ea_cap_v += dt * ea_current / ea_cap;
            if (ea_cap_v < 0.0) ea_cap_v = 0.0;
            if (ea_cap_v > vin) ea_cap_v = vin;
            if (ea_v < 0.0) ea_v = 0.0;
            if (ea_v > vin) ea_v = vin;

            // gate drive behind the PG pole
            drive_current = vout_op / load_r + gd * (ea_v - ea_op);
            pass_i += dt * 2.0 * PI * pg_pole * (drive_current - pass_i);
        end else begin
            ref_v += dt / DISCHARGE_TAU * (0.0 - ref_v);
            ea_v = ea_off;
            ea_cap_v = ea_off;
            pass_i += dt * 2.0 * PI * pg_pole * (0.0 - pass_i);
        end

        // PG's tracking
        // The diode holds the pass Vsg only below the PG pole. Above it PG follows VIN and VOUT by capacitive
        // division alone, and the part it misses reaches the pass device as Vsg.
        pg_vin_v += dt * 2.0 * PI * pg_pole * (vin - pg_vin_v);
        pg_vout_v += dt * 2.0 * PI * pg_pole * (out_v - pg_vout_v);

        // pass device and output node
        out_current = pass_i + gvin * (vin - vin_nominal_v) + pg_vin_gm * (vin - pg_vin_v)
                      - gds * (out_v - vout_op) - pg_vout_gm * (out_v - pg_vout_v);
        if (en !== 1'b1 || out_current < 0.0) out_current = 0.0;
        if (out_current > CURRENT_LIMIT) out_current = CURRENT_LIMIT;
        out_v += (dt * (out_current - out_v / load_r) + vin_out_cap_f * (vin - vin_before)) / (out_cap_f + LOAD_CAP);
        vin_before = vin;
        filter_before = filter_out;
        vout = out_v;
    endtask

    initial begin
        vout = 0.0;
        cmp_out = 1'b0;
        load_parameters();
    end

    always #(STEP_NS) if (loaded) advance();

    // comparator, cleared while disabled
    always @(posedge cmp_clk)
        if (cmp_en === 1'b1)
            cmp_out <= (vtarget - vout > cmp_trip_v + cmp_offset_v);

    always @(cmp_en)
        if (cmp_en !== 1'b1)
            cmp_out <= 1'b0;

endmodule
