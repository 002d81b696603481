// Behavioural model of the armfast-ldo regulator, continuous time only for OpenVAF.

`include "disciplines.vams"
`include "constants.vams"

// CHANNEL
// Both outputs expand this one body. The preprocessor has no token pasting, so every parameter
// of a channel is an argument, named as channel 1's. The working variables are shared, because
// each expansion assigns them before it reads them.
`define CHANNEL(EN, VOUT, FB, vrefs, mirror, pair, n1, sb, gate, slow, \
                soft_start_tau, i_quiescent, i_off, g_off, offset, gm1, i_limit, mirror_pole, common_pole, \
                r_out1, v_n1_rest, c_n1, c_n1_vin, c_c, g_sb, gm_c, c_sb, load_light, load_heavy, \
                g_ob_light, g_ob_heavy, follower_gain_light, follower_gain_heavy, gate_offset_light, \
                gate_offset_heavy, i_up_light, i_up_heavy, sense_fraction, g_up, pass_exponent, pass_v0, \
                vsg_light, vsd_rest, lambda_light, lambda_heavy, v_triode, c_gs_light, c_gs_heavy, c_gd, \
                c_gate_slow, r_gate_slow, c_out) \
    // ENABLE \
    en = 0.5 * (1 + tanh((V(EN, VSS) - en_trip) / en_width)); \
 \
    // REFERENCE RAMP \
    I(vrefs, VSS) <+ V(vrefs, VSS) - en * V(VREF, VSS) + soft_start_tau * ddt(V(vrefs, VSS)); \
 \
    // ERROR AMPLIFIER \
    // FB drives the side that raises N1, so N1 rises with the output. \
    // The two halves of the pair current are carried as volts in uA on mirror and pair. \
    vd = V(FB, VSS) - V(vrefs, VSS) - offset; \
    i_amp = i_limit * tanh(gm1 * vd / i_limit); \
    I(mirror, VSS) <+ V(mirror, VSS) - 0.5e6 * i_amp + ddt(V(mirror, VSS)) / (2 * `M_PI * mirror_pole); \
    I(pair, VSS) <+ V(pair, VSS) - 0.5e6 * i_amp - V(mirror, VSS) + ddt(V(pair, VSS)) / (2 * `M_PI * common_pole); \
    I(VSS, n1) <+ en * 1e-6 * V(pair, VSS); \
    I(n1, VSS) <+ (V(n1, VSS) - v_n1_rest) / r_out1 + ddt(c_n1 * V(n1, VSS)); \
    I(VIN, n1) <+ ddt(c_n1_vin * V(VIN, n1)); \
 \
    // CURRENT-BUFFER PATH \
    // The current of Cc enters the cascode source and reaches N1 through the cascode. \
    I(VOUT, sb) <+ ddt(c_c * V(VOUT, sb)); \
    I(sb, VSS) <+ g_sb * V(sb, VSS) + ddt(c_sb * V(sb, VSS)); \
    I(VSS, n1) <+ en * gm_c * V(sb, VSS); \
 \
    // PASS DEVICE \
    // Power law in the overdrive, so gm = pass_exponent * I / v_ov follows the load. \
    // The overdrive is smoothed and kept above zero, so pow() has a finite derivative in cut-off. \
    z = (V(VIN, gate) - pass_v0) / 0.02; \
    v_ov = 0.02 * ((z > 30) ? z : ((z < -30) ? exp(max(z, -60)) : ln(1 + exp(z)))); \
    v_ov_light = vsg_light - pass_v0; \
    i_channel = load_light * pow(v_ov / v_ov_light, pass_exponent); \
    share = (i_channel - load_light) / (load_heavy - load_light); \
    lambda_now = lambda_light * pow(lambda_heavy / lambda_light, \
                                    ln(max(i_channel, 1e-9) / load_light) / ln(load_heavy / load_light)); \
    // The length-modulation factor stays at zero or above. Unbounded, it let the operating point of an \
    // output with no divider settle tens of volts above VIN, with the amplifier and the gate latched high. \
    i_pass = i_channel * max(1 + lambda_now * (V(VIN, VOUT) - vsd_rest), 0) * tanh(V(VIN, VOUT) / v_triode); \
    I(VIN, VOUT) <+ i_pass; \
 \
    // GATE CAPACITANCE \
    // The gate charge is the integral of c_gs = c_gs_light + share (c_gs_heavy - c_gs_light) \
    // over VSG, which for the power law is i_channel v_ov / (pass_exponent + 1). \
    q_gs = c_gs_light * V(VIN, gate) + (c_gs_heavy - c_gs_light) \
           * (i_channel * v_ov / (pass_exponent + 1) - load_light * V(VIN, gate)) / (load_heavy - load_light); \
    I(VIN, gate) <+ ddt(q_gs); \
    I(gate, VOUT) <+ ddt(c_gd * V(gate, VOUT)); \
    I(gate, slow) <+ V(gate, slow) / r_gate_slow; \
    I(slow, VIN) <+ ddt(c_gate_slow * V(slow, VIN)); \
 \
    // BUFFER \
    // The sense current adds to the pull-up, so g_ob and i_up rise with the load. \
    // The gate follows N1 with the gain that the sense diode and the pull-up leave. \
    bounded = min(max(share, -0.2), 2); \
    g_ob = max(g_ob_light + share * (g_ob_heavy - g_ob_light), 0.2 * g_ob_light); \
    i_up = max(i_up_light + share * (i_up_heavy - i_up_light), 0.2 * i_up_light); \
    gain = follower_gain_light + bounded * (follower_gain_heavy - follower_gain_light); \
    level = gate_offset_light + bounded * (gate_offset_heavy - gate_offset_light); \
    drive = g_ob * (V(gate, VSS) - gain * V(n1, VSS) - level); \
 \
    // The follower sinks without limit, while a rising gate gets at most i_up. \
    z = (drive + i_up) / i_up; \
    i_buffer = i_up * (((z > 30) ? z : ((z < -30) ? exp(max(z, -60)) : ln(1 + exp(z)))) - 1); \
    I(gate, VSS) <+ en * i_buffer; \
    I(VIN, gate) <+ g_up * V(VIN, gate); \
    I(VIN, gate) <+ (1 - en) * g_off * V(VIN, gate); \
 \
    // SUPPLY CURRENT \
    I(VIN, VSS) <+ en * i_quiescent + (1 - en) * i_off + sense_fraction * i_channel; \
 \
    // OUTPUT CAPACITOR \
    I(VOUT, VSS) <+ ddt(c_out * V(VOUT, VSS));

module armfast_ldo(VIN, VSS, VOUT, VREF, EN, SEL0, SEL1, SEL2, SEL3, EN2, VOUT2);
    inout VIN, VSS, VOUT, VREF, EN, SEL0, SEL1, SEL2, SEL3, EN2, VOUT2;
    electrical VIN, VSS, VOUT, VREF, EN, SEL0, SEL1, SEL2, SEL3, EN2, VOUT2;
    electrical vrefs, fb, mirror, pair, n1, sb, gate, slow;
    electrical vrefs_2, mirror_2, pair_2, n1_2, sb_2, gate_2, slow_2;

    // ENABLE AND SOFT START
    parameter real en_trip = 0.7;              // EN and EN2 receiver trip point
    parameter real en_width = 0.02;            // EN and EN2 transition width
    parameter real soft_start_tau = 1.6e-6;    // RC of the reference ramp
    parameter real i_quiescent = 150e-6 from [0:inf);
    parameter real i_off = 1e-9 from [0:inf);  // leakage while disabled
    parameter real g_off = 1e-3 from (0:inf);  // pull of the gate to VIN while disabled

    // TRIM SELECT LINES
    parameter real sel_trip = 0.6;             // select receiver trip point
    parameter real sel_width = 0.02;           // select transition width

    // DIVIDER
    // r_top and r_bottom are the two sides at code 8.
    parameter real r_top = 120e3 from (0:inf);
    parameter real r_bottom = 240e3 from (0:inf);
    parameter real r_segment = 1.2e3 from [0:inf);  // one of the 16 segments of the tapped string
    parameter real c_fb = 0.1e-12 from [0:inf);     // divider's own capacitance and the pair's input, at FB
    parameter real c_ff = 0.25e-12 from [0:inf);    // feedforward capacitor from VOUT to FB

    // ERROR AMPLIFIER
    parameter real offset = 0;                 // input offset, FB side
    parameter real gm1 = 24e-6 from (0:inf);
    parameter real i_limit = 2.5e-6 from (0:inf);
    parameter real mirror_pole = 15e6 from (0:inf);  // side A's half of gm1 passes the PMOS mirror
    parameter real common_pole = 90e6 from (0:inf);  // folding node and cascodes, both halves
    parameter real r_out1 = 1e9 from (0:inf);
    parameter real v_n1_rest = 0.9;            // N1 level at which r_out1 carries no current
    parameter real c_n1 = 0.2e-12 from [0:inf);
    parameter real c_n1_vin = 0.16e-12 from [0:inf);

    // CURRENT-BUFFER COMPENSATION
    parameter real c_c = 0.4e-12 from (0:inf);
    parameter real g_sb = 0.4e-3 from (0:inf); // conductance at the cascode source
    parameter real gm_c = 0.4e-3 from [0:inf); // share of that current delivered to N1
    parameter real c_sb = 0.1e-12 from [0:inf);

    // BUFFER, AT THE TWO LOADS
    parameter real load_light = 0.5e-3 from (0:inf);
    parameter real load_heavy = 5e-3 from (0:inf);
    parameter real g_ob_light = 1.5e-3 from (0:inf);
    parameter real g_ob_heavy = 3e-3 from (0:inf);
    parameter real follower_gain_light = 0.9 from (0:inf);
    parameter real follower_gain_heavy = 0.8 from (0:inf);
    parameter real gate_offset_light = 0.8;   // gate level at balance, less follower_gain * N1
    parameter real gate_offset_heavy = 0.9;
    parameter real i_up_light = 95e-6 from (0:inf);
    parameter real i_up_heavy = 190e-6 from (0:inf);
    parameter real sense_fraction = 0.02 from [0:1);
    parameter real g_up = 1e-6 from [0:inf);   // output conductance of the pull-up

    // PASS DEVICE
    parameter real pass_exponent = 2 from (0:inf);
    parameter real pass_v0 = 0.5;              // VSG where the channel current extrapolates to zero
    parameter real vsg_light = 0.9;            // pass VSG at load_light
    parameter real vsd_rest = 1.0;             // pass VSD at which the fits were taken
    parameter real lambda_light = 0.1 from [0:inf);
    parameter real lambda_heavy = 0.1 from [0:inf);
    parameter real v_triode = 0.15 from (0:inf);
    parameter real c_gs_light = 4e-12 from [0:inf);
    parameter real c_gs_heavy = 5e-12 from [0:inf);
    parameter real c_gd = 0.5e-12 from [0:inf);
    parameter real c_gate_slow = 1.5e-12 from [0:inf);  // gate capacitance reached through r_gate_slow
    parameter real r_gate_slow = 60e3 from (0:inf);

    // OUTPUT CAPACITOR
    parameter real c_out = 100e-12 from [0:inf);

    // CHANNEL 2
    // Unity feedback and no trim, so it has no divider. Defaults are typical values for its sizes.
    parameter real soft_start_tau_2 = 1.6e-6;
    parameter real i_quiescent_2 = 70e-6 from [0:inf);
    parameter real i_off_2 = 1e-9 from [0:inf);
    parameter real g_off_2 = 1e-3 from (0:inf);
    parameter real i_min_load_2 = 2.5e-6 from [0:inf);  // sink on VOUT2, fading out below about 50 mV
    parameter real offset_2 = 0;
    parameter real gm1_2 = 24e-6 from (0:inf);
    parameter real i_limit_2 = 2.5e-6 from (0:inf);
    parameter real mirror_pole_2 = 15e6 from (0:inf);
    parameter real common_pole_2 = 90e6 from (0:inf);
    parameter real r_out1_2 = 1e9 from (0:inf);
    parameter real v_n1_rest_2 = 0.9;
    parameter real c_n1_2 = 0.3e-12 from [0:inf);
    parameter real c_n1_vin_2 = 0.23e-12 from [0:inf);
    parameter real c_c_2 = 0.73e-12 from (0:inf);
    parameter real g_sb_2 = 0.4e-3 from (0:inf);
    parameter real gm_c_2 = 0.4e-3 from [0:inf);
    parameter real c_sb_2 = 0.1e-12 from [0:inf);
    parameter real load_light_2 = 0.2e-3 from (0:inf);
    parameter real load_heavy_2 = 2e-3 from (0:inf);
    parameter real g_ob_light_2 = 0.5e-3 from (0:inf);
    parameter real g_ob_heavy_2 = 1.5e-3 from (0:inf);
    parameter real follower_gain_light_2 = 0.9 from (0:inf);
    parameter real follower_gain_heavy_2 = 0.8 from (0:inf);
    parameter real gate_offset_light_2 = 0.8;
    parameter real gate_offset_heavy_2 = 0.9;
    parameter real i_up_light_2 = 33e-6 from (0:inf);
    parameter real i_up_heavy_2 = 108e-6 from (0:inf);
    parameter real sense_fraction_2 = 0.042 from [0:1);
    parameter real g_up_2 = 1e-6 from [0:inf);
    parameter real pass_exponent_2 = 2 from (0:inf);
    parameter real pass_v0_2 = 0.5;
    parameter real vsg_light_2 = 0.9;
    parameter real vsd_rest_2 = 1.6;
    parameter real lambda_light_2 = 0.1 from [0:inf);
    parameter real lambda_heavy_2 = 0.1 from [0:inf);
    parameter real v_triode_2 = 0.15 from (0:inf);
    parameter real c_gs_light_2 = 1e-12 from [0:inf);
    parameter real c_gs_heavy_2 = 1.2e-12 from [0:inf);
    parameter real c_gd_2 = 0.12e-12 from [0:inf);
    parameter real c_gate_slow_2 = 0.36e-12 from [0:inf);
    parameter real r_gate_slow_2 = 60e3 from (0:inf);
    parameter real c_out_2 = 50e-12 from [0:inf);

    real sel0, sel1, sel2, sel3, bit3, bit2, bit1, bit0, code, r_above, r_below;
    real en, vd, i_amp, v_ov, v_ov_light, i_channel, share, lambda_now, i_pass;
    real g_ob, gain, level, i_up, q_gs, drive, i_buffer, z, bounded;

    analog begin
        // TRIM CODE
        // SEL = gray(code) xor 1100, decoded with the smooth XOR a + b - 2ab, so all lines low give code 8 exactly.
        sel0 = 0.5 * (1 + tanh((V(SEL0, VSS) - sel_trip) / sel_width));
        sel1 = 0.5 * (1 + tanh((V(SEL1, VSS) - sel_trip) / sel_width));
        sel2 = 0.5 * (1 + tanh((V(SEL2, VSS) - sel_trip) / sel_width));
        sel3 = 0.5 * (1 + tanh((V(SEL3, VSS) - sel_trip) / sel_width));
        bit3 = 1 - sel3;
        bit2 = bit3 + (1 - sel2) - 2 * bit3 * (1 - sel2);
        bit1 = bit2 + sel1 - 2 * bit2 * sel1;
        bit0 = bit1 + sel0 - 2 * bit1 * sel0;
        code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

        // DIVIDER
        // Code c selects tap c of the string, so each code up moves one segment from below FB to above it.
        r_above = r_top + (code - 8) * r_segment;
        r_below = r_bottom - (code - 8) * r_segment;
        I(VOUT, fb) <+ V(VOUT, fb) / r_above + ddt(c_ff * V(VOUT, fb));
        I(fb, VSS) <+ V(fb, VSS) / r_below + ddt(c_fb * V(fb, VSS));

        // CHANNEL 1
        `CHANNEL(EN, VOUT, fb, vrefs, mirror, pair, n1, sb, gate, slow,
                 soft_start_tau, i_quiescent, i_off, g_off, offset, gm1, i_limit, mirror_pole, common_pole,
                 r_out1, v_n1_rest, c_n1, c_n1_vin, c_c, g_sb, gm_c, c_sb, load_light, load_heavy,
                 g_ob_light, g_ob_heavy, follower_gain_light, follower_gain_heavy, gate_offset_light,
                 gate_offset_heavy, i_up_light, i_up_heavy, sense_fraction, g_up, pass_exponent, pass_v0,
                 vsg_light, vsd_rest, lambda_light, lambda_heavy, v_triode, c_gs_light, c_gs_heavy, c_gd,
                 c_gate_slow, r_gate_slow, c_out)

        // CHANNEL 2
        `CHANNEL(EN2, VOUT2, VOUT2, vrefs_2, mirror_2, pair_2, n1_2, sb_2, gate_2, slow_2,
                 soft_start_tau_2, i_quiescent_2, i_off_2, g_off_2, offset_2, gm1_2, i_limit_2, mirror_pole_2,
                 common_pole_2, r_out1_2, v_n1_rest_2, c_n1_2, c_n1_vin_2, c_c_2, g_sb_2, gm_c_2, c_sb_2,
                 load_light_2, load_heavy_2, g_ob_light_2, g_ob_heavy_2, follower_gain_light_2,
                 follower_gain_heavy_2, gate_offset_light_2, gate_offset_heavy_2, i_up_light_2, i_up_heavy_2,
                 sense_fraction_2, g_up_2, pass_exponent_2, pass_v0_2, vsg_light_2, vsd_rest_2, lambda_light_2,
                 lambda_heavy_2, v_triode_2, c_gs_light_2, c_gs_heavy_2, c_gd_2, c_gate_slow_2, r_gate_slow_2,
                 c_out_2)

        // MINIMUM LOAD OF CHANNEL 2
        // With no divider only this sink discharges a disabled VOUT2.
        I(VOUT2, VSS) <+ i_min_load_2 * tanh(V(VOUT2, VSS) / 0.05);
    end
endmodule
