// Real-number model of bedside-balun

`timescale 1ns / 1ps

class Complex;
    real re;
    real im;

    function new(real re = 0.0, real im = 0.0);
        this.re = re;
        this.im = im;
    endfunction
endclass

function automatic Complex cx(real re, real im = 0.0);
    Complex value = new(re, im);
    return value;
endfunction

function automatic Complex add(Complex a, Complex b);
    return cx(a.re + b.re, a.im + b.im);
endfunction

function automatic Complex sub(Complex a, Complex b);
    return cx(a.re - b.re, a.im - b.im);
endfunction

function automatic Complex mul(Complex a, Complex b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
endfunction

function automatic Complex div(Complex a, Complex b);
    real denominator = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / denominator, (a.im * b.re - a.re * b.im) / denominator);
endfunction

function automatic Complex inv(Complex a);
    return div(cx(1.0), a);
endfunction

function automatic Complex scale(Complex a, real factor);
    return cx(a.re * factor, a.im * factor);
endfunction

function automatic real abs2(Complex a);
    return a.re * a.re + a.im * a.im;
endfunction

// Admittance of a capacitor and of a coil or resistor in series
function automatic Complex capacitor(real omega, real capacitance);
    return cx(0.0, omega * capacitance);
endfunction

function automatic Complex series_rl(real omega, real resistance, real inductance);
    return inv(cx(resistance, omega * inductance));
endfunction

function automatic Complex series_rc(real omega, real resistance, real capacitance);
    return inv(cx(resistance, -1.0 / (omega * capacitance)));
endfunction

// One table line sets the parameter of its name
`define PARAMETER(variable) else if (name == `"variable`") variable = value;

module bedside_balun_model (
    input  real        frequency,
    input  logic [4:0] code,
    input  logic       low_power,
    output real        s11_db,
    output real        gain_db,
    output real        noise_figure_db,
    output logic       replica_below
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam integer PARAMETERS = 45;

    // Parameters of one corner, from its table
    real temperature_c;
    real source_resistance, pad_capacitance;
    real input_capacitance, input_series_resistance;
    real input_node_conductance, input_node_capacitance, coil_node_conductance, coil_node_capacitance;
    real gate_coil_inductance, gate_coil_resistance, source_coil_inductance, source_coil_resistance;
    real shunt_coil_inductance, shunt_coil_resistance, series_coil_inductance, series_coil_resistance;
    real gate_conductance, gate_capacitance, vgs_conductance, vgs_capacitance;
    real gate_source_capacitance, source_conductance, source_capacitance, channel_noise_factor;
    real feedback_resistance, feedback_capacitance, cascode_gain, cascode_pole_hz;
    real output_conductance, output_capacitance, load_resistance, load_capacitance;
    real coupling, balun_gain, balun_pole_hz, balun_noise;
    real lp_output_conductance, lp_output_capacitance;
    real lp_coupling, lp_balun_gain, lp_balun_pole_hz, lp_balun_noise;
    real trim_transconductance, reference_current;
    real transconductance [0:31];
    real replica_current [0:31];
    bit  loaded = 1'b0;

    // Read the table named by +parameters=FILE
    initial begin
        string path, line, name;
        string names [$];
        logic [31:0] transconductance_seen, replica_seen;
        integer file, index, found;
        real value;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        transconductance_seen = 32'd0;
        replica_seen = 32'd0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            found = $sscanf(line, "%s %d %f", name, index, value);
            if (name == "transconductance" || name == "replica_current") begin
                if (found != 3 || index < 0 || index > 31) $fatal(1, "model: bad line %s", line);
                if (name == "transconductance") begin
                    if (transconductance_seen[index]) $fatal(1, "model: %s twice", line);
                    transconductance[index] = value;
                    transconductance_seen[index] = 1'b1;
                end else begin
                    if (replica_seen[index]) $fatal(1, "model: %s twice", line);
                    replica_current[index] = value;
                    replica_seen[index] = 1'b1;
                end
                continue;
            end
            found = $sscanf(line, "%s %f", name, value);
            if (found != 2) $fatal(1, "model: bad line %s", line);
            foreach (names[position]) if (names[position] == name) $fatal(1, "model: %s given twice", name);
            names.push_back(name);
            if (name == "temperature_c") temperature_c = value;
            `PARAMETER(source_resistance)
            `PARAMETER(pad_capacitance)
            `PARAMETER(input_capacitance)
            `PARAMETER(input_series_resistance)
            `PARAMETER(input_node_conductance)
            `PARAMETER(input_node_capacitance)
            `PARAMETER(coil_node_conductance)
            `PARAMETER(coil_node_capacitance)
            `PARAMETER(gate_coil_inductance)
            `PARAMETER(gate_coil_resistance)
            `PARAMETER(source_coil_inductance)
            `PARAMETER(source_coil_resistance)
            `PARAMETER(shunt_coil_inductance)
            `PARAMETER(shunt_coil_resistance)
            `PARAMETER(series_coil_inductance)
            `PARAMETER(series_coil_resistance)
            `PARAMETER(gate_conductance)
            `PARAMETER(gate_capacitance)
            `PARAMETER(vgs_conductance)
            `PARAMETER(vgs_capacitance)
            `PARAMETER(gate_source_capacitance)
            `PARAMETER(source_conductance)
            `PARAMETER(source_capacitance)
            `PARAMETER(channel_noise_factor)
            `PARAMETER(feedback_resistance)
            `PARAMETER(feedback_capacitance)
            `PARAMETER(cascode_gain)
            `PARAMETER(cascode_pole_hz)
            `PARAMETER(output_conductance)
            `PARAMETER(output_capacitance)
            `PARAMETER(load_resistance)
            `PARAMETER(load_capacitance)
            `PARAMETER(coupling)
            `PARAMETER(balun_gain)
            `PARAMETER(balun_pole_hz)
            `PARAMETER(balun_noise)
            `PARAMETER(lp_output_conductance)
            `PARAMETER(lp_output_capacitance)
            `PARAMETER(lp_coupling)
            `PARAMETER(lp_balun_gain)
            `PARAMETER(lp_balun_pole_hz)
            `PARAMETER(lp_balun_noise)
            `PARAMETER(trim_transconductance)
            `PARAMETER(reference_current)
            else $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);

        // Refuse a table with a parameter or a code missing
        if (names.size() != PARAMETERS || transconductance_seen != 32'hffffffff || replica_seen != 32'hffffffff)
            $fatal(1, "model: %s lacks entries (%0d of %0d parameters)", path, names.size(), PARAMETERS);
        loaded = 1'b1;
    end

    // Comparator: the replica's current against the reference mirror's, both at the threshold
    always @(code, loaded) if (loaded) replica_below = replica_current[code] < reference_current;

    // Stage equations at the present frequency and code
    real omega, kelvin, gm, g_body;
    Complex y_source, y_vgs, d_source, h_cascode, a_gate, b_gate, a_out, b_out, det;

    // X voltage for currents injected at the gate, the source and X
    function automatic Complex x_from(Complex i_gate, Complex i_source, Complex i_x);
        Complex right_gate, right_out;
        right_gate = add(i_gate, mul(div(y_vgs, d_source), i_source));
        right_out = add(i_x, mul(div(scale(h_cascode, gm + g_body), d_source), i_source));
        return div(sub(mul(a_gate, right_out), mul(a_out, right_gate)), det);
    endfunction

    always @(frequency, code, low_power, loaded) if (loaded) begin : compute
        Complex y_pad, y_cin, y_coil_node, y_gate_coil, v_thevenin, z_source;
        Complex y_source_coil, y_feedback, y_shunt, y_series, y_x, a_source;
        Complex v_x, z_gate, z_in, a_balun, reflection;
        real thermal, signal, noise;
        real x_conductance, x_capacitance, balun_coupling, balun_gm_r, balun_pole, balun_input_noise;

        // Balun for the mode
        // With LP high the balun's tail runs on 38 of its 64 units. The balun's input conductance through Cc
        // falls with its gm, so X's own admittance takes a low-power value as well.
        if ($isunknown(low_power)) $fatal(1, "model: low_power is %b, neither 0 nor 1", low_power);
        if (low_power) begin
            x_conductance = lp_output_conductance;
            x_capacitance = lp_output_capacitance;
            balun_coupling = lp_coupling;
            balun_gm_r = lp_balun_gain;
            balun_pole = lp_balun_pole_hz;
            balun_input_noise = lp_balun_noise;
        end else begin
            x_conductance = output_conductance;
            x_capacitance = output_capacitance;
            balun_coupling = coupling;
            balun_gm_r = balun_gain;
            balun_pole = balun_pole_hz;
            balun_input_noise = balun_noise;
        end

        omega = 2.0 * PI * frequency;
        kelvin = temperature_c + 273.15;
        thermal = 4.0 * BOLTZMANN * kelvin;

        // Input transconductance follows the DAC's code, and the body term follows it
        gm = transconductance[code];
        g_body = source_conductance * gm / trim_transconductance;

        // Source, pad, input capacitor and gate coil as a Thevenin source at the gate
        y_pad = cx(1.0 / source_resistance + input_node_conductance,
                   omega * (pad_capacitance + input_node_capacitance));
        y_cin = series_rc(omega, input_series_resistance, input_capacitance);
        y_coil_node = cx(coil_node_conductance, omega * coil_node_capacitance);
        y_gate_coil = series_rl(omega, gate_coil_resistance, gate_coil_inductance);
        v_thevenin = scale(inv(y_pad), 1.0 / source_resistance);
        z_source = add(inv(y_pad), inv(y_cin));
        v_thevenin = div(v_thevenin, add(cx(1.0), mul(z_source, y_coil_node)));
        z_source = add(inv(add(inv(z_source), y_coil_node)), inv(y_gate_coil));
        y_source = inv(z_source);

        // Stage elements
        y_source_coil = series_rl(omega, source_coil_resistance, source_coil_inductance);
        y_feedback = series_rc(omega, feedback_resistance, feedback_capacitance);
        y_vgs = cx(vgs_conductance, omega * vgs_capacitance);
        h_cascode = div(cx(cascode_gain), cx(1.0, frequency / cascode_pole_hz));

        // Two-resonance load: shunt coil, and the series coil into C1 and R2
        y_shunt = series_rl(omega, shunt_coil_resistance, shunt_coil_inductance);
        y_series = inv(cx(series_coil_resistance + load_resistance,
                          omega * series_coil_inductance - 1.0 / (omega * load_capacitance)));
        y_x = add(add(cx(x_conductance, omega * x_capacitance), y_shunt), y_series);

        // Source node: d_source v_s = i_s + (gm + jwCgs) v_g
        d_source = add(y_source_coil, cx(gm + g_body, omega * (source_capacitance + gate_source_capacitance)));
        a_source = div(cx(gm, omega * gate_source_capacitance), d_source);

        // Gate and X rows, with v_gs = v_g - v_s and the channel current
        // h (gm v_gs - g_body v_s) leaving X
        a_gate = add(add(y_source, cx(gate_conductance, omega * gate_capacitance)),
                     add(y_feedback, mul(y_vgs, sub(cx(1.0), a_source))));
        b_gate = scale(y_feedback, -1.0);
        a_out = sub(mul(h_cascode, sub(scale(sub(cx(1.0), a_source), gm), scale(a_source, g_body))),
                    y_feedback);
        b_out = add(y_feedback, y_x);
        det = sub(mul(a_gate, b_out), mul(b_gate, a_out));

        // Match at RFIN, looking into the amplifier
        z_gate = div(b_out, sub(mul(sub(a_gate, y_source), b_out), mul(b_gate, a_out)));
        z_in = inv(add(sub(y_pad, cx(1.0 / source_resistance)),
                       inv(add(inv(y_cin), inv(add(y_coil_node, inv(add(inv(y_gate_coil), z_gate))))))));
        reflection = div(sub(z_in, cx(source_resistance)), add(z_in, cx(source_resistance)));
        s11_db = 10.0 * $log10(abs2(reflection));

        // Gain from RFIN to the differential output, for 1 V behind the source resistance
        v_x = x_from(mul(v_thevenin, y_source), cx(0.0), cx(0.0));
        a_balun = div(cx(balun_coupling * balun_gm_r), cx(1.0, frequency / balun_pole));
        gain_db = 10.0 * $log10(abs2(mul(v_x, a_balun)) / abs2(div(z_in, add(z_in, cx(source_resistance)))));

        // Noise at X from each main source, against the source resistance's at 290 K
        signal = abs2(v_x) * 4.0 * BOLTZMANN * T0 * source_resistance;
        noise = abs2(div(v_x, v_thevenin)) * thermal * gate_coil_resistance
              + abs2(x_from(cx(1.0), cx(0.0), cx(0.0))) * thermal * gate_conductance
              + abs2(x_from(cx(1.0), cx(0.0), cx(-1.0))) * thermal * y_feedback.re
              + abs2(x_from(cx(0.0), cx(1.0), scale(h_cascode, -1.0))) * thermal * channel_noise_factor * gm
              + abs2(x_from(cx(0.0), y_source_coil, cx(0.0))) * thermal * source_coil_resistance
              + abs2(x_from(cx(0.0), cx(0.0), y_shunt)) * thermal * shunt_coil_resistance
              + abs2(x_from(cx(0.0), cx(0.0), y_series)) * thermal * (series_coil_resistance + load_resistance)
              + balun_input_noise * balun_input_noise;
        noise_figure_db = 10.0 * $log10(1.0 + noise / signal);
    end

endmodule
