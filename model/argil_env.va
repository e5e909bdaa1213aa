`include "constants.vams"
`include "disciplines.vams"

module argil_env(inp, inn, vga, held, gate, clamp, slice);
    inout inp, inn;
    output vga, held, gate, clamp, slice;
    electrical inp, inn, vga, held, gate, clamp, slice;
    electrical log_gain, filtered, state;

    // front end: preamp and VGA, gain at I_MAX, dB per dB of i_gain and the preamp's tanh scale
    parameter real gain_max = 100 from (0:inf);
    parameter real input_scale = 72e-3 from (0:inf);
    parameter real law_slope = 1.0 from (0:inf);
    parameter real vga_pole = 190e3 from (0:inf);

    // rectifier: crest current per volt at a reference level, and its power law about it
    parameter real rect_gain = 0.5e-6 from (0:inf);
    parameter real rect_level = 30e-3 from (0:inf);
    parameter real rect_power = 1.0 from (0:inf);

    // log-domain peak detector
    parameter real tau_attack = 100e-6 from (0:inf);
    parameter real tau_release = 10e-3 from (0:inf);
    parameter real boost = 8 from [1:inf);
    parameter real boost_ref = 0.6 from (0:1];
    parameter real excess_max = 2 from (0:inf);
    parameter real env_ratio = 2 from (0:inf);
    parameter real held_floor = 10e-12 from (0:inf);

    // controller
    parameter real alpha = 7 from (0:inf);
    parameter real curvature = 0;
    parameter real i_max = 1e-6 from (0:inf);
    parameter real i_knee = 30e-9 from (0:inf);
    parameter real tau_ctrl = 2e-6 from (0:inf);
    parameter real gate_slope = 6.7e-3 from (0:inf);

    // slicer
    parameter real tau_slicer = 12e-6 from (0:inf);
    parameter real threshold_ratio = 0.45 from (0:inf);
    parameter real held_fraction = 0.93 from (0:1];
    parameter real hysteresis = 0.1 from [0:1);
    parameter real vdd = 1.8 from (0:inf);

    // continuous minimum and comparator, widths in natural log units
    parameter real soft = 0.01 from (0:inf);
    parameter real tau_comparator = 0.2e-6 from (0:inf);

    real v_in, v_out, gain, i_rect, i_held, i_env, x;
    real u, u_above, ln_raw, ln_max, ln_gain, excess, charge, attack_rate, release_rate;
    real clamped, below_ref, on_level, threshold, band, drive;

    analog function real softmin;
        input a, b, w;
        real a, b, w;
        softmin = min(a, b) - w * ln(1 + exp(-abs(a - b) / w));
    endfunction

    analog function real step;
        input u, w;
        real u, w;
        step = 0.5 * (1 + tanh(u / w));
    endfunction

    analog begin
        v_in = input_scale * tanh(V(inp, inn) / input_scale);

        // gain follows i_gain through the law, behind the output pole
        gain = gain_max * exp(law_slope * (V(log_gain) - ln(i_max)));
        I(vga) <+ V(vga) - gain * v_in;
        I(vga) <+ ddt(V(vga)) / (`M_TWO_PI * vga_pole);

        // full-wave rectifier
        v_out = V(vga);
        i_rect = rect_gain * rect_level * pow(sqrt(v_out * v_out + 1e-12) / rect_level, rect_power);

        // held peak as its natural log; it charges only while the input is above it, and
        // no faster than the attack pair's tail allows
        x = V(held);
        i_held = exp(x);
        i_env = env_ratio * i_held;
        excess = i_rect / i_held - 1;
        charge = 0.5 * (excess + sqrt(excess * excess + 1e-6));
        charge = charge / (1 + charge / excess_max);

        // control law: power of the envelope, steepening above the knee, then a hard minimum at I_MAX
        ln_max = ln(i_max);
        u = ln(i_env / i_knee);
        u_above = 0.5 * (u + sqrt(u * u + 1e-4));
        ln_raw = ln_max - alpha * u - curvature * u_above * u_above;
        ln_gain = softmin(ln_max, ln_raw, soft);
        clamped = step(ln_raw - ln_max, soft);

        // boost while clamped and below the reference just under the knee
        below_ref = step(ln(boost_ref * i_knee) - ln(i_env), soft);
        attack_rate = (1 + (boost - 1) * clamped * below_ref) / tau_attack;
        release_rate = tanh((x - ln(held_floor)) / 0.1) / tau_release;
        I(held) <+ ddt(V(held)) - attack_rate * charge + release_rate;

        // controller's own pole
        I(log_gain) <+ V(log_gain) - ln_gain + tau_ctrl * ddt(V(log_gain));

        // slicer, in nA: filtered signal against a fraction of the held peak, with hysteresis
        I(filtered) <+ V(filtered) - i_rect / 1e-9 + tau_slicer * ddt(V(filtered));
        on_level = 2 / `M_PI * i_held / held_fraction / 1e-9;
        threshold = threshold_ratio * on_level;
        band = hysteresis * on_level;
        drive = V(filtered) - threshold + band * (V(state) - 0.5);
        I(state) <+ V(state) - step(drive, 0.01 * on_level + 1e-3) + tau_comparator * ddt(V(state));

        // exponentiating gate, from its level at I_MAX
        V(gate) <+ gate_slope * 20 / ln(10) * (ln_max - V(log_gain));
        V(clamp) <+ vdd * clamped;
        V(slice) <+ vdd * V(state);
    end
endmodule
