// Behavioural model of the VCO macro: band and VTUNE to frequency, amplitude and wake-up
// Defaults are the tt fit of bench/model.py on the extracted core (make model-records,
// run started 2026-12-25 06:54 UTC), but for the code-7 tails, which are two and six
// units of 25 uA; benches pass each corner's own fit on the .model line.

`include "constants.vams"
`include "disciplines.vams"

// fundamental of a saturating transconductor over its small-signal value, at
// peak input amp, small-signal gm, output limit ilim and knee sharpness
`define COMPRESSION(gm, amp, ilim, sharp) pow(1.0 + pow(`M_PI * (gm) * (amp) / (4.0 * (ilim)), sharp), -1.0 / (sharp))
// small-signal gm against its tail, a parabola in log-log around 1 mA
`define GM_SMALL(ref, exponent, curvature, tail) ((ref) * exp((exponent) * ln((tail) / 1e-3) + (curvature) * pow(ln((tail) / 1e-3), 2)))

module vco_macro(VDD, VSS, VTUNE, B0, B1, B2, BIAS_EN, CLAMP, BUF_EN, OUTP, OUTN, FREQ, AMP);
    inout VDD, VSS, VTUNE, B0, B1, B2, BIAS_EN, CLAMP, BUF_EN, OUTP, OUTN, FREQ, AMP;
    electrical VDD, VSS, VTUNE, B0, B1, B2, BIAS_EN, CLAMP, BUF_EN, OUTP, OUTN, FREQ, AMP;

    // bias, buffer and clamp states, normalised to 1
    electrical bias, buffer, hold;
    // ln of the tank's peak swing per side over 0.2 V, and the unit quadrature oscillator
    electrical envelope, phase_c, phase_s;
    // buffer sources ahead of the output resistance and coupling capacitor
    electrical source_p, source_n, coupled_p, coupled_n;

    // logic inputs (set, not fitted)
    parameter real logic_width = 0.03 from (0:inf);
    parameter real input_resistance = 1e9 from (0:inf);

    // tail currents of the band DAC, base, per bit and at code 7 alone (A)
    parameter real tail1_base = 0.000331655 from [0:inf);
    parameter real tail1_bit0 = 7.64555e-05 from [0:inf);
    parameter real tail1_bit1 = 0.00015291 from [0:inf);
    parameter real tail1_bit2 = 0.000305819 from [0:inf);
    parameter real tail1_top = 5e-05;
    parameter real tail2_base = 0.00132357 from [0:inf);
    parameter real tail2_bit0 = 0.000228695 from [0:inf);
    parameter real tail2_bit1 = 0.00045739 from [0:inf);
    parameter real tail2_bit2 = 0.000914785 from [0:inf);
    parameter real tail2_top = 0.00015;
    parameter real tail3_base = 0.000763089 from [0:inf);
    parameter real tail3_bit0 = 5.07773e-05 from [0:inf);
    parameter real tail3_bit1 = 0.000101553 from [0:inf);
    parameter real tail3_bit2 = 0.000203104 from [0:inf);
    parameter real tail3_top = 0;

    // transconductances per side against their tails, and each one's output
    // limit over its tail with the sharpness of its knee
    parameter real gm1_ref = 0.00224412 from (0:inf);
    parameter real gm1_exponent = 0.464851 from (0:2];
    parameter real gm1_curvature = -0.119682;
    parameter real gm1_limit = 0.564694 from (0:inf);
    parameter real gm1_sharpness = 2.4115 from (0:inf);
    parameter real gm2_ref = 0.00956091 from (0:inf);
    parameter real gm2_exponent = 0.998882 from (0:2];
    parameter real gm2_curvature = -0.118245;
    parameter real gm2_limit = 0.478255 from (0:inf);
    parameter real gm2_sharpness = 2.90086 from (0:inf);
    parameter real negm_ref = 0.0075799 from (0:inf);
    parameter real negm_exponent = 0.661612 from (0:2];
    parameter real negm_limit = 0.754382 from (0:inf);

    // capacitances per side (F): X node, fixed tank share with its parts that follow
    // the negm tail (F/A) and the swing (F/V), varactor C-V and its coupling
    parameter real cx = 4.52586e-13 from (0:inf);
    parameter real ctank = 7.09447e-13 from (0:inf);
    parameter real ctank_per_tail = 6.49234e-12;
    parameter real ctank_swing = 2.72891e-13;
    parameter real varactor_low = 1.26187e-13 from (0:inf);
    parameter real varactor_high = 6.22655e-13 from (0:inf);
    parameter real varactor_edge = 0.834064;
    parameter real varactor_width = 0.226769 from (0:inf);
    parameter real coupling = 1.81805e-12 from (0:inf);

    // losses per side (S): tank with a share that follows the Gm2 tail, X with a
    // share that follows the Gm1 tail, and the excess phase of Gm1 Gm2 (rad)
    parameter real gtank = 0.00135115;
    parameter real gtank_per_tail = 0.93492;
    parameter real gx = 9.44274e-05;
    parameter real gx_per_tail = 0.364081;
    parameter real gyrator_phase = 0.31006 from (-1.5:1.5);
    parameter real gyrator_phase_swing = 0.306481;
    parameter real gyrator_delay = 6.39748e-11;

    // clamp: differential offset held on X (V), and the hold time constant (set, not fitted)
    parameter real clamp_offset = 0.209055 from [0:inf);
    parameter real tau_clamp = 1e-10 from (0:inf);

    // bias settling, buffer enable (set, not fitted) and output stage
    parameter real tau_bias = 3.32018e-09 from (0:inf);
    parameter real tau_buffer = 2e-9 from (0:inf);
    parameter real buffer_gain = 0.815122 from [0:inf);
    parameter real output_resistance = 443.148 from (0:inf);
    parameter real output_coupling = 2.95245e-13 from (0:inf);
    parameter real load_resistance = 20000 from (0:inf);
    parameter real load_capacitance = 6e-14 from (0:inf);

    // oscillator housekeeping (set): seed amplitude and the unit circle's restoring rate
    parameter real seed = 1e-6 from (0:inf);
    parameter real circle_rate = 0.5 from (0:inf);

    real vdd, threshold;
    real bias_enable, clamp_on, buffer_enable, bit0, bit1, bit2;
    real tail1, tail2, tail3, bias_level;
    real gm1, gm2, gneg, gm1_eff, gm2_eff, gneg_eff, x_amp, loss_x;
    real c_varactor, c_tank, inductance, omega2, omega, frequency, loss_tank, product, phase;
    real amp, swing_held, growth, radius2, running, clamp_amp, tank_diff, inductor_current;
    real z_load_re, z_load_im, z_total_re, z_total_im, load_factor, out_vpp;
    integer pass;

    analog begin
        vdd = V(VDD, VSS);
        threshold = 0.5 * vdd;

        // logic levels
        bias_enable = 0.5 * (1 + tanh((V(BIAS_EN, VSS) - threshold) / logic_width));
        clamp_on = 0.5 * (1 + tanh((V(CLAMP, VSS) - threshold) / logic_width));
        buffer_enable = 0.5 * (1 + tanh((V(BUF_EN, VSS) - threshold) / logic_width));
        bit0 = 0.5 * (1 + tanh((V(B0, VSS) - threshold) / logic_width));
        bit1 = 0.5 * (1 + tanh((V(B1, VSS) - threshold) / logic_width));
        bit2 = 0.5 * (1 + tanh((V(B2, VSS) - threshold) / logic_width));
        I(BIAS_EN, VSS) <+ V(BIAS_EN, VSS) / input_resistance;
        I(CLAMP, VSS) <+ V(CLAMP, VSS) / input_resistance;
        I(BUF_EN, VSS) <+ V(BUF_EN, VSS) / input_resistance;
        I(B0, VSS) <+ V(B0, VSS) / input_resistance;
        I(B1, VSS) <+ V(B1, VSS) / input_resistance;
        I(B2, VSS) <+ V(B2, VSS) / input_resistance;
        I(VTUNE, VSS) <+ V(VTUNE, VSS) / input_resistance;

        // bias and buffer settling, first order, on 1 mS so that the simulator's
        // current tolerances sit far below these states
        I(bias) <+ tau_bias * 1e-3 * ddt(V(bias));
        I(bias) <+ 1e-3 * (V(bias) - bias_enable);
        I(buffer) <+ tau_buffer * 1e-3 * ddt(V(buffer));
        I(buffer) <+ 1e-3 * (V(buffer) - buffer_enable * V(bias));
        I(hold) <+ tau_clamp * 1e-3 * ddt(V(hold));
        I(hold) <+ 1e-3 * (V(hold) - clamp_on);

        // band DAC tails once the bias has settled
        tail1 = tail1_base + bit0 * tail1_bit0 + bit1 * tail1_bit1 + bit2 * tail1_bit2
            + bit0 * bit1 * bit2 * tail1_top;
        tail2 = tail2_base + bit0 * tail2_bit0 + bit1 * tail2_bit1 + bit2 * tail2_bit2
            + bit0 * bit1 * bit2 * tail2_top;
        tail3 = tail3_base + bit0 * tail3_bit0 + bit1 * tail3_bit1 + bit2 * tail3_bit2
            + bit0 * bit1 * bit2 * tail3_top;

        // Small-signal transconductances. The laws are fitted over the band codes
        // only, so while the bias settles they are scaled from their settled
        // values rather than taken far below that range.
        bias_level = 0.5 * (V(bias) + sqrt(V(bias) * V(bias) + 1e-12));
        gm1 = `GM_SMALL(gm1_ref, gm1_exponent, gm1_curvature, tail1) * bias_level;
        gm2 = `GM_SMALL(gm2_ref, gm2_exponent, gm2_curvature, tail2) * bias_level;
        gneg = negm_ref * pow(tail3 / 1e-3, negm_exponent) * bias_level;
        tail1 = tail1 * bias_level;
        tail2 = tail2 * bias_level;
        tail3 = tail3 * bias_level;
        loss_x = gx + gx_per_tail * tail1;
        loss_tank = gtank + gtank_per_tail * tail2;

        // tank capacitance: varactor in series with its coupling capacitor
        c_varactor = varactor_low + (varactor_high - varactor_low)
            * 0.5 * (1 + tanh((V(VTUNE, VSS) - varactor_edge) / varactor_width));
        // Newton starts the swing at 0.2 V, near where the macro runs
        amp = 0.2 * limexp(V(envelope));
        // The swing term is fitted over 0.2 to 0.5 V. It is held below 1 V,
        // because Newton's trial swings can be far larger and would turn the
        // tank capacitance negative.
        swing_held = amp / pow(1 + pow(amp, 8), 0.125);
        c_tank = ctank + ctank_per_tail * tail3 - ctank_swing * swing_held
            + c_varactor * coupling / (c_varactor + coupling);

        // fundamentals at the present swing: Gm1 from the tank's, Gm2 from X's,
        // which is Gm1's current into the X admittance at the frequency that
        // they set together, so three passes settle both
        gm1_eff = gm1 * `COMPRESSION(gm1, amp, gm1_limit * tail1, gm1_sharpness);
        gneg_eff = gneg * `COMPRESSION(gneg, amp, negm_limit * tail3, 2.0);
        gm2_eff = gm2;
        omega = sqrt(gm1_eff * gm2_eff / (cx * c_tank));
        for (pass = 0; pass < 4; pass = pass + 1) begin
            x_amp = amp * gm1_eff / sqrt(loss_x * loss_x + omega * omega * cx * cx);
            gm2_eff = gm2 * `COMPRESSION(gm2, x_amp, gm2_limit * tail2, gm2_sharpness);
            phase = gyrator_phase + gyrator_phase_swing * amp - gyrator_delay * omega;

            // L = Cx / (Gm1 Gm2) from the in-phase part of the product; the
            // losses at balance pull the frequency down a little
            product = gm1_eff * gm2_eff;
            inductance = cx / (product * cos(phase));
            omega2 = 1.0 / (inductance * c_tank) - pow(loss_x / cx, 2)
                - loss_x * product * sin(phase) / (omega * cx * cx * c_tank);
            omega = sqrt(max(omega2, 1e18));
        end
        frequency = omega / (2 * `M_PI);

        // amplitude: the negm pair against the tank's and X's losses, the latter
        // seen at the tank as (gx Ct + Im(Gm1 Gm2) / w) / Cx, with the energy
        // shared between tank and X. The state is ln(amplitude), so that the
        // operating point of a running macro lands on its final swing.
        running = 1 - V(hold);
        growth = (gneg_eff - loss_tank
            - (loss_x * c_tank + product * sin(phase) / omega) / cx)
            / (2 * c_tank * (1 + gm1_eff / gm2_eff));
        // the clamp's offset on X drives the inductor current through Gm2, and at
        // release that current's energy moves into the tank: A = I sqrt(L / Ct)
        inductor_current = gm2 * 0.5 * clamp_offset
            * `COMPRESSION(gm2, 0.5 * clamp_offset, gm2_limit * tail2, gm2_sharpness);
        clamp_amp = bias_level * inductor_current * sqrt(cx / (gm1 * gm2 * c_tank)) + seed;
        I(envelope) <+ 1e-12 * ddt(V(envelope));
        I(envelope) <+ -1e-12 * (running * (growth + seed * omega / amp)
            + (1 - running) * (clamp_amp / amp - 1) / tau_clamp);

        // unit oscillator; the clamp holds it at a zero crossing of the tank, and
        // a small push keeps a running start off the origin
        radius2 = V(phase_c) * V(phase_c) + V(phase_s) * V(phase_s);
        I(phase_c) <+ 1e-12 * ddt(V(phase_c));
        I(phase_c) <+ -1e-12 * (-running * omega * V(phase_s)
            + circle_rate * omega * (1 - radius2) * V(phase_c)
            - (1 - running) / tau_clamp * V(phase_c));
        I(phase_s) <+ 1e-12 * ddt(V(phase_s));
        I(phase_s) <+ -1e-12 * (running * omega * (V(phase_c) + 1e-3)
            + circle_rate * omega * (1 - radius2) * V(phase_s)
            + (1 - running) / tau_clamp * (1 - V(phase_s)));

        // output stage: buffer source, its output resistance and coupling capacitor
        tank_diff = 2 * amp * V(phase_c);
        V(source_p, VSS) <+ 0.5 * buffer_gain * V(buffer) * tank_diff;
        V(source_n, VSS) <+ -0.5 * buffer_gain * V(buffer) * tank_diff;
        I(source_p, coupled_p) <+ V(source_p, coupled_p) / output_resistance;
        I(source_n, coupled_n) <+ V(source_n, coupled_n) / output_resistance;
        I(coupled_p, OUTP) <+ ddt(output_coupling * V(coupled_p, OUTP));
        I(coupled_n, OUTN) <+ ddt(output_coupling * V(coupled_n, OUTN));

        // monitors: frequency in GHz while oscillating, differential output in Vpp
        // into the load parameters
        z_load_re = load_resistance / (1 + pow(omega * load_resistance * load_capacitance, 2));
        z_load_im = -omega * load_resistance * load_resistance * load_capacitance
            / (1 + pow(omega * load_resistance * load_capacitance, 2));
        z_total_re = z_load_re + output_resistance;
        z_total_im = z_load_im - 1 / (omega * output_coupling);
        load_factor = sqrt((z_load_re * z_load_re + z_load_im * z_load_im)
            / (z_total_re * z_total_re + z_total_im * z_total_im));
        out_vpp = 4 * amp * buffer_gain * V(buffer) * load_factor * running;
        V(FREQ, VSS) <+ 1e-9 * frequency * running * V(bias);
        V(AMP, VSS) <+ out_vpp;
    end
endmodule
