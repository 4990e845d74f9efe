// Siaquad behavioural model. OTA1 on C1 (VO1 = z1) and DDA1 (ap = 2 z1 - x) make
// the all-pass filter, OTA2 on C2 and R (node x) the lossy integrator, and
// VO2 = x - z1 + vref. With G = 1/R the loop's characteristic equation is
//     s^2 C1 C2 + s (gm1 C2 + G C1 - 2 gm2 C1) + G gm1 = 0
// so the amplitude loop holds gm2 at (gm1 C2 / C1 + G) / 2, and omega0^2 = gm1 / (R C1 C2).
// Each term below is a part of that equation, with the lags, compression and pin
// loads measured on the blocks at one corner. The model is continuous-time only, so
// FOUT is held low and the tester's period is taken as 16 periods of VO1.

`include "constants.vams"
`include "disciplines.vams"

// a coefficient that follows the log of a bias current (cubic in u)
`define LAW(c0, c1, c2, c3, u) ((c0) + (u) * ((c1) + (u) * ((c2) + (u) * (c3))))

// an OTA's static remainder: e = exp(-cm / knee) with its value and slope at cm = 0 taken out
`define STATIC(cm, vd, knee, h_cm, h_cross, h_swing, h_even) ( \
    (h_cm) * (knee) * (knee) * (exp(-(cm) / (knee)) - 1.0 + (cm) / (knee)) \
    + (h_cross) * (vd) * (knee) * (exp(-(cm) / (knee)) - 1.0) \
    + (h_swing) * (vd) * (vd) * exp(-(cm) / (knee)) + (h_even) * (vd) * (vd))

// a bank parameter at the setting on the pins, weighted by the levels b0, b1 and br
`define BANK(a0, a1, a2, a3, a4, a5, a6, a7) ( \
    (1.0 - br) * ((1.0 - b1) * ((1.0 - b0) * (a0) + b0 * (a1)) + b1 * ((1.0 - b0) * (a2) + b0 * (a3))) \
    + br * ((1.0 - b1) * ((1.0 - b0) * (a4) + b0 * (a5)) + b1 * ((1.0 - b0) * (a6) + b0 * (a7))))

// a logic pin as a smooth level between 0 and 1
`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / logic_width)))

module siaquad(vdd, vss, iref, en, tm, d0, d1, d2, d3, d4, d5, cb0, cb1, rng, vo1, vo2, fout);
    inout vdd, vss, iref, en, tm, d0, d1, d2, d3, d4, d5, cb0, cb1, rng, vo1, vo2, fout;
    electrical vdd, vss, iref, en, tm, d0, d1, d2, d3, d4, d5, cb0, cb1, rng, vo1, vo2, fout;
    electrical x, ap, ota1, ota2, pair1, out_x, out_z, level, square, slope, envelope_node, agc;

    // R with its DC level
    parameter real r = 12.4e3 from (0:inf);
    parameter real vdc_ratio = 0.333 from (0:1);

    // C1 and C2 with wire, clamp and coupling loads, their x-z1 coupling and losses,
    // at each bank setting: index cb + 4 rng (CB[1:0], RNG)
    parameter real c1_0 = 6.4e-12, c1_1 = 6.4e-12, c1_2 = 6.4e-12, c1_3 = 6.4e-12,
        c1_4 = 6.4e-12, c1_5 = 6.4e-12, c1_6 = 6.4e-12, c1_7 = 6.4e-12;
    parameter real c2_0 = 6.4e-12, c2_1 = 6.4e-12, c2_2 = 6.4e-12, c2_3 = 6.4e-12,
        c2_4 = 6.4e-12, c2_5 = 6.4e-12, c2_6 = 6.4e-12, c2_7 = 6.4e-12;
    parameter real c12_0 = 0.0, c12_1 = 0.0, c12_2 = 0.0, c12_3 = 0.0,
        c12_4 = 0.0, c12_5 = 0.0, c12_6 = 0.0, c12_7 = 0.0;
    parameter real g1_0 = 0.0, g1_1 = 0.0, g1_2 = 0.0, g1_3 = 0.0,
        g1_4 = 0.0, g1_5 = 0.0, g1_6 = 0.0, g1_7 = 0.0;
    // the rest of the top level on ap (the amplitude detector's coupling), each range,
    // beyond what DDA1's own fit carries
    parameter real g_ap = 0.0, c_ap = 0.0, g_ap_high = 0.0, c_ap_high = 0.0;
    parameter real g2_0 = 0.0, g2_1 = 0.0, g2_2 = 0.0, g2_3 = 0.0,
        g2_4 = 0.0, g2_5 = 0.0, g2_6 = 0.0, g2_7 = 0.0;

    // comparator on z1: extra input capacitance with TM high
    parameter real c_tm = 0.0;

    // trim DAC: base and bit currents of I_B1, and I_B2 against I_B1
    parameter real dac_base = 3.4e-6;
    parameter real dac_bit0 = 0.47e-6;
    parameter real dac_bit1 = 0.94e-6;
    parameter real dac_bit2 = 1.88e-6;
    parameter real dac_bit3 = 3.76e-6;
    parameter real dac_bit4 = 7.52e-6;
    parameter real dac_bit5 = 15.0e-6;
    parameter real dac_square = 0.0;
    parameter real dac2_ratio = 0.375;
    parameter real dac2_base = 0.0;

    // operating levels the block coefficients were taken at
    parameter real x0 = 0.6;
    parameter real z0 = 0.6;
    parameter real ap0 = 0.6;
    parameter real vo20 = 0.6;

    // OTA currents the laws below were fitted over
    parameter real law_low = 2e-6 from (0:inf), law_high = 48e-6 from (0:inf);

    // OTA1 on the all-pass filter: gm, linear range and lag against its current
    parameter real gm1_c0 = -8.8, gm1_c1 = 0.7, gm1_c2 = 0.0, gm1_c3 = 0.0;
    parameter real vl1_c0 = 0.28, vl1_c1 = 0.0, vl1_c2 = 0.0, vl1_c3 = 0.0;
    parameter real tau1_c0 = 0.0, tau1_c1 = 0.0, tau1_c2 = 0.0, tau1_c3 = 0.0;
    parameter real voff1 = 0.0;
    // z1 pins of VDDDA1 after OTA1's own gm, and its x pins
    parameter real g1zz_c0 = 0.0, g1zz_c1 = 0.0, g1zz_c2 = 0.0, g1zz_c3 = 0.0;
    parameter real c1zz_c0 = 0.0, c1zz_c1 = 0.0, c1zz_c2 = 0.0, c1zz_c3 = 0.0;
    parameter real g1xx_c0 = 0.0, g1xx_c1 = 0.0, g1xx_c2 = 0.0, g1xx_c3 = 0.0;
    parameter real c1xx_c0 = 0.0, c1xx_c1 = 0.0, c1xx_c2 = 0.0, c1xx_c3 = 0.0;
    parameter real g1xz_c0 = 0.0, g1xz_c1 = 0.0, g1xz_c2 = 0.0, g1xz_c3 = 0.0;
    parameter real c1xz_c0 = 0.0, c1xz_c1 = 0.0, c1xz_c2 = 0.0, c1xz_c3 = 0.0;

    // DDA1: pairs (z1, x) and (z1, ap) of equal range into ap, the first through
    // the fold's mirror, so that ap settles at 2 z1 - x behind its output pole
    parameter real dda1_i = 10e-6 from (0:inf);
    parameter real dda1_vl = 0.05 from (0:inf);
    parameter real dda1_tau = 0.0;
    parameter real dda1_g = 0.0;
    parameter real dda1_c = 0.3e-12 from (0:inf);

    // OTA2 on the integrator, against its current
    parameter real gm2_c0 = -8.8, gm2_c1 = 0.7, gm2_c2 = 0.0, gm2_c3 = 0.0;
    parameter real vl2_c0 = 0.28, vl2_c1 = 0.0, vl2_c2 = 0.0, vl2_c3 = 0.0;
    parameter real tau2_c0 = 0.0, tau2_c1 = 0.0, tau2_c2 = 0.0, tau2_c3 = 0.0;
    parameter real voff2 = 0.0;
    // x pins of VDDDA2 after OTA2's own gm, and its z1 pin
    parameter real g2xx_c0 = 0.0, g2xx_c1 = 0.0, g2xx_c2 = 0.0, g2xx_c3 = 0.0;
    parameter real c2xx_c0 = 0.0, c2xx_c1 = 0.0, c2xx_c2 = 0.0, c2xx_c3 = 0.0;
    parameter real g2xz = 0.0, c2xz = 0.0;
    parameter real g2zx = 0.0, c2zx = 0.0;
    parameter real g2zz = 0.0, c2zz = 0.0;
    parameter real g2za = 0.0, c2za = 0.0;
    // OTA2's input on ap: its load, and what x and z1 drive into it through its gates
    parameter real g2aa_c0 = 0.0, g2aa_c1 = 0.0, g2aa_c2 = 0.0, g2aa_c3 = 0.0;
    parameter real c2aa_c0 = 0.0, c2aa_c1 = 0.0, c2aa_c2 = 0.0, c2aa_c3 = 0.0;
    parameter real g2ax_c0 = 0.0, g2ax_c1 = 0.0, g2ax_c2 = 0.0, g2ax_c3 = 0.0;
    parameter real c2ax_c0 = 0.0, c2ax_c1 = 0.0, c2ax_c2 = 0.0, c2ax_c3 = 0.0;
    parameter real g2az_c0 = 0.0, g2az_c1 = 0.0, g2az_c2 = 0.0, g2az_c3 = 0.0;
    parameter real c2az_c0 = 0.0, c2az_c1 = 0.0, c2az_c2 = 0.0, c2az_c3 = 0.0;

    // Static transfer of each OTA beyond its tanh and linear pin laws, from DC runs
    // over both inputs (h1 on z1, h2 on x, each against its OTA's current). The pair
    // on x starves as the common mode cm (counted from x0) falls, about exponentially
    // over the knee, which shows as a conductance and an even-order current at the
    // troughs. The inputs are held to the fitted range.
    parameter real cm_low = -0.3, cm_high = 0.2;
    parameter real vd1_max = 0.15 from (0:inf), vd2_max = 0.3 from (0:inf);
    parameter real knee1 = 0.1 from (0:inf), knee2 = 0.1 from (0:inf);
    parameter real h1_cm_c0 = 0.0, h1_cm_c1 = 0.0, h1_cm_c2 = 0.0, h1_cm_c3 = 0.0;
    parameter real h1_cross_c0 = 0.0, h1_cross_c1 = 0.0, h1_cross_c2 = 0.0, h1_cross_c3 = 0.0;
    parameter real h1_swing_c0 = 0.0, h1_swing_c1 = 0.0, h1_swing_c2 = 0.0, h1_swing_c3 = 0.0;
    parameter real h1_even_c0 = 0.0, h1_even_c1 = 0.0, h1_even_c2 = 0.0, h1_even_c3 = 0.0;
    parameter real h2_cm_c0 = 0.0, h2_cm_c1 = 0.0, h2_cm_c2 = 0.0, h2_cm_c3 = 0.0;
    parameter real h2_cross_c0 = 0.0, h2_cross_c1 = 0.0, h2_cross_c2 = 0.0, h2_cross_c3 = 0.0;
    parameter real h2_swing_c0 = 0.0, h2_swing_c1 = 0.0, h2_swing_c2 = 0.0, h2_swing_c3 = 0.0;
    parameter real h2_even_c0 = 0.0, h2_even_c1 = 0.0, h2_even_c2 = 0.0, h2_even_c3 = 0.0;

    // DDA2: VO2 = vo20 + beta_x (x - x0) - beta_z (z1 - z0), each path with its pole
    parameter real beta2_x = 1.0, beta2_z = 1.0;
    parameter real tau2_x = 0.0, tau2_z = 0.0;

    // Amplitude loop on the envelope of the signal its detector senses (agc_sense:
    // 0 for x, 1 for x - ap, 2 for VO2). The detector droops between peaks, so its
    // set point is agc_a0 + agc_k / f, with its own pair in the 1.00 MHz range. The
    // envelope is taken as swing^2 + (slope / omega)^2, which has no ripple on a
    // sine, with swing the AC part of the signal and omega from its own rms slope
    // over a longer time.
    parameter integer agc_sense = 0 from [0:2];
    parameter real agc_a0 = 0.12 from (0:inf);
    parameter real agc_k = 4e4;
    parameter real agc_a0_high = 0.12 from (0:inf);
    parameter real agc_k_high = 4e4;
    parameter real i_floor = 2e-6;
    parameter real i_steer = 14e-6;
    parameter real tau_env = 0.3e-6 from (0:inf);
    parameter real tau_omega = 2e-6 from (0:inf);
    parameter real tau_agc = 1e-6 from (0:inf);
    parameter real agc_zero = 1.0 from [0:inf);

    // IREF pin as the reference diode's conductance
    parameter real g_iref = 1.5e-5;
    parameter real logic_width = 0.02 from (0:inf);

    real on, tm_high, i1, i2, iota2, u1, u2, gm1, gm2, vl1, vl2, tau1, tau2;
    real vdd_level, vdc, code, omega, envelope, a_set, steer, iagc;
    real b0, b1, br, c1, c2, c12, g1, g2;
    real half1, half2, t1, t2, swing, sense, sense0;
    real cm1, cm2, vd1, vd2, static1, static2, pair1_source;

    analog begin
        vdd_level = V(vdd, vss);
        vdc = vdc_ratio * vdd_level;
        on = `LEVEL(en);
        tm_high = `LEVEL(tm);

        // bank
        b0 = `LEVEL(cb0);
        b1 = `LEVEL(cb1);
        br = `LEVEL(rng);
        c1 = `BANK(c1_0, c1_1, c1_2, c1_3, c1_4, c1_5, c1_6, c1_7);
        c2 = `BANK(c2_0, c2_1, c2_2, c2_3, c2_4, c2_5, c2_6, c2_7);
        c12 = `BANK(c12_0, c12_1, c12_2, c12_3, c12_4, c12_5, c12_6, c12_7);
        g1 = `BANK(g1_0, g1_1, g1_2, g1_3, g1_4, g1_5, g1_6, g1_7);
        g2 = `BANK(g2_0, g2_1, g2_2, g2_3, g2_4, g2_5, g2_6, g2_7);

        // trim DAC
        code = `LEVEL(d0) + 2.0 * `LEVEL(d1) + 4.0 * `LEVEL(d2) + 8.0 * `LEVEL(d3)
            + 16.0 * `LEVEL(d4) + 32.0 * `LEVEL(d5);
        i1 = on * (dac_base + dac_bit0 * `LEVEL(d0) + dac_bit1 * `LEVEL(d1)
            + dac_bit2 * `LEVEL(d2) + dac_bit3 * `LEVEL(d3)
            + dac_bit4 * `LEVEL(d4) + dac_bit5 * `LEVEL(d5) + dac_square * code * code);
        i2 = dac2_base * on + dac2_ratio * i1;

        // amplitude loop: envelope of the sensed signal, integrated error steers
        // OTA2's current. The detector is AC-coupled, so the signal's level is
        // followed within 50 mV of its nominal one; the limit keeps the EN edge out of it.
        if (agc_sense == 1) begin
            sense = V(x, vss) - V(ap, vss);
            sense0 = x0 - ap0;
        end else if (agc_sense == 2) begin
            sense = V(vo2, vss);
            sense0 = vo20;
        end else begin
            sense = V(x, vss);
            sense0 = x0;
        end
        I(level, vss) <+ V(level, vss) - 0.05 * tanh((sense - sense0) / 0.05) + tau_omega * ddt(V(level, vss));
        swing = sense - sense0 - V(level, vss);
        I(square, vss) <+ V(square, vss) - swing * swing;
        I(square, vss) <+ tau_omega * ddt(V(square, vss));
        I(slope, vss) <+ V(slope, vss) - 1e-12 * ddt(sense) * ddt(sense);
        I(slope, vss) <+ tau_omega * ddt(V(slope, vss));
        omega = 1e6 * sqrt((max(V(slope, vss), 0.0) + 1e-10) / (max(V(square, vss), 0.0) + 1e-8));
        omega = min(max(omega, 2.0 * `M_PI * 0.3e6), 2.0 * `M_PI * 10e6);
        I(envelope_node, vss) <+ V(envelope_node, vss) - swing * swing
            - ddt(sense) * ddt(sense) / (omega * omega);
        I(envelope_node, vss) <+ tau_env * ddt(V(envelope_node, vss));
        envelope = sqrt(max(V(envelope_node, vss), 0.0) + 1e-8);
        a_set = (1.0 - br) * (agc_a0 + agc_k * 2.0 * `M_PI / omega)
            + br * (agc_a0_high + agc_k_high * 2.0 * `M_PI / omega);
        I(agc, vss) <+ ddt(V(agc, vss)) - on * (envelope - a_set) / (a_set * tau_agc);
        I(agc, vss) <+ (1.0 - on) * V(agc, vss) * 1e3;
        steer = 1.0 / (1.0 + exp(V(agc, vss) + agc_zero * (envelope - a_set) / a_set - 4.0));
        iagc = on * (i_floor + i_steer * steer);
        iota2 = max(i2 + iagc, 1e-9);

        // OTA laws at the two currents
        // The laws hold only over the currents they were fitted at. EN low takes the
        // currents to zero, where a cubic in ln(I) would run away.
        u1 = ln(min(max(i1, law_low), law_high) / 10e-6);
        u2 = ln(min(max(iota2, law_low), law_high) / 10e-6);
        gm1 = exp(`LAW(gm1_c0, gm1_c1, gm1_c2, gm1_c3, u1));
        vl1 = `LAW(vl1_c0, vl1_c1, vl1_c2, vl1_c3, u1);
        tau1 = max(`LAW(tau1_c0, tau1_c1, tau1_c2, tau1_c3, u1), 0.0);
        gm2 = exp(`LAW(gm2_c0, gm2_c1, gm2_c2, gm2_c3, u2));
        vl2 = `LAW(vl2_c0, vl2_c1, vl2_c2, vl2_c3, u2);
        tau2 = max(`LAW(tau2_c0, tau2_c1, tau2_c2, tau2_c3, u2), 0.0);

        // OTA1 into z1 and OTA2 into x. Each pair splits its tail as half (1 +- t);
        // the mirror copies one half, and its pole follows its own current, so a
        // swing that starves the mirror lags it more. The measured lag is half the
        // mirror's, as only half the signal passes it. Nodes ota1, ota2 carry the
        // mirror currents in uA.
        half1 = 0.5e6 * on * gm1 * vl1;
        t1 = tanh((V(x, vss) - V(vo1, vss) - voff1) / vl1);
        I(ota1, vss) <+ 2.0 * tau1 * half1 * ddt(V(ota1, vss))
            - (half1 * (1.0 + t1) - V(ota1, vss)) * (max(V(ota1, vss), 0.0) + 1e-3);
        I(vo1, vss) <+ -1e-6 * (V(ota1, vss) - half1 * (1.0 - t1));
        half2 = 0.5e6 * on * gm2 * vl2;
        t2 = tanh((V(x, vss) - V(ap, vss) - voff2) / vl2);
        I(ota2, vss) <+ 2.0 * tau2 * half2 * ddt(V(ota2, vss))
            - (half2 * (1.0 + t2) - V(ota2, vss)) * (max(V(ota2, vss), 0.0) + 1e-3);
        I(x, vss) <+ -1e-6 * (V(ota2, vss) - half2 * (1.0 - t2));

        // static remainders, the inputs held to the fitted range
        cm1 = min(max(0.5 * (V(x, vss) + V(vo1, vss)) - z0, cm_low), cm_high);
        vd1 = min(max(V(x, vss) - V(vo1, vss), -vd1_max), vd1_max);
        static1 = `STATIC(cm1, vd1, knee1,
            `LAW(h1_cm_c0, h1_cm_c1, h1_cm_c2, h1_cm_c3, u1),
            `LAW(h1_cross_c0, h1_cross_c1, h1_cross_c2, h1_cross_c3, u1),
            `LAW(h1_swing_c0, h1_swing_c1, h1_swing_c2, h1_swing_c3, u1),
            `LAW(h1_even_c0, h1_even_c1, h1_even_c2, h1_even_c3, u1));
        cm2 = min(max(0.5 * (V(x, vss) + V(ap, vss)) - x0, cm_low), cm_high);
        vd2 = min(max(V(x, vss) - V(ap, vss), -vd2_max), vd2_max);
        static2 = `STATIC(cm2, vd2, knee2,
            `LAW(h2_cm_c0, h2_cm_c1, h2_cm_c2, h2_cm_c3, u2),
            `LAW(h2_cross_c0, h2_cross_c1, h2_cross_c2, h2_cross_c3, u2),
            `LAW(h2_swing_c0, h2_swing_c1, h2_swing_c2, h2_swing_c3, u2),
            `LAW(h2_even_c0, h2_even_c1, h2_even_c2, h2_even_c3, u2));
        I(vo1, vss) <+ on * static1;
        I(x, vss) <+ on * static2;

        // DDA1 (pair1 in uA). A negative dda1_tau is a lead, which the extracted cell
        // gives; it is written on the source, because a negative time constant on
        // pair1 itself would make the node run away.
        pair1_source = 1e6 * dda1_i * tanh((V(vo1, x) - (z0 - x0)) / dda1_vl);
        I(pair1, vss) <+ V(pair1, vss) - pair1_source;
        if (dda1_tau >= 0.0)
            I(pair1, vss) <+ dda1_tau * ddt(V(pair1, vss));
        else
            I(pair1, vss) <+ dda1_tau * ddt(pair1_source);
        I(ap, vss) <+ -1e-6 * V(pair1, vss) - dda1_i * tanh((V(vo1, ap) - (z0 - ap0)) / dda1_vl);
        I(ap, vss) <+ dda1_g * (V(ap, vss) - ap0) + dda1_c * ddt(V(ap, vss));
        I(ap, vss) <+ ((1.0 - br) * g_ap + br * g_ap_high) * (V(ap, vss) - ap0)
            + ((1.0 - br) * c_ap + br * c_ap_high) * ddt(V(ap, vss));
        I(ap, vss) <+ `LAW(g2aa_c0, g2aa_c1, g2aa_c2, g2aa_c3, u2) * (V(ap, vss) - ap0)
            + `LAW(c2aa_c0, c2aa_c1, c2aa_c2, c2aa_c3, u2) * ddt(V(ap, vss));
        I(ap, vss) <+ `LAW(g2ax_c0, g2ax_c1, g2ax_c2, g2ax_c3, u2) * (V(x, vss) - x0)
            + `LAW(c2ax_c0, c2ax_c1, c2ax_c2, c2ax_c3, u2) * ddt(V(x, vss))
            + `LAW(g2az_c0, g2az_c1, g2az_c2, g2az_c3, u2) * (V(vo1, vss) - z0)
            + `LAW(c2az_c0, c2az_c1, c2az_c2, c2az_c3, u2) * ddt(V(vo1, vss));

        // DDA2, each path with its pole
        I(out_x, vss) <+ V(out_x, vss) - beta2_x * (V(x, vss) - x0) + tau2_x * ddt(V(out_x, vss));
        I(out_z, vss) <+ V(out_z, vss) - beta2_z * (V(vo1, vss) - z0) + tau2_z * ddt(V(out_z, vss));
        V(vo2, vss) <+ vo20 + V(out_x, vss) - V(out_z, vss);

        // x: R to its DC level, C2, coupling to z1, pins of both VDDDAs
        I(x, vss) <+ (V(x, vss) - vdc) / r + g2 * (V(x, vss) - x0) + c2 * ddt(V(x, vss));
        I(x, vss) <+ c12 * ddt(V(x, vss) - V(vo1, vss));
        I(x, vss) <+ `LAW(g1xx_c0, g1xx_c1, g1xx_c2, g1xx_c3, u1) * (V(x, vss) - x0)
            + `LAW(c1xx_c0, c1xx_c1, c1xx_c2, c1xx_c3, u1) * ddt(V(x, vss))
            + `LAW(g1xz_c0, g1xz_c1, g1xz_c2, g1xz_c3, u1) * (V(vo1, vss) - z0)
            + `LAW(c1xz_c0, c1xz_c1, c1xz_c2, c1xz_c3, u1) * ddt(V(vo1, vss));
        I(x, vss) <+ `LAW(g2xx_c0, g2xx_c1, g2xx_c2, g2xx_c3, u2) * (V(x, vss) - x0)
            + `LAW(c2xx_c0, c2xx_c1, c2xx_c2, c2xx_c3, u2) * ddt(V(x, vss))
            + g2xz * (V(vo1, vss) - z0) + c2xz * ddt(V(vo1, vss));

        // z1: C1, coupling to x, comparator, pins of both VDDDAs
        I(vo1, vss) <+ g1 * (V(vo1, vss) - z0) + (c1 + tm_high * c_tm) * ddt(V(vo1, vss));
        I(vo1, vss) <+ c12 * ddt(V(vo1, vss) - V(x, vss));
        I(vo1, vss) <+ `LAW(g1zz_c0, g1zz_c1, g1zz_c2, g1zz_c3, u1) * (V(vo1, vss) - z0)
            + `LAW(c1zz_c0, c1zz_c1, c1zz_c2, c1zz_c3, u1) * ddt(V(vo1, vss));
        I(vo1, vss) <+ g2zx * (V(x, vss) - x0) + c2zx * ddt(V(x, vss))
            + g2zz * (V(vo1, vss) - z0) + c2zz * ddt(V(vo1, vss))
            + g2za * (V(ap, vss) - ap0) + c2za * ddt(V(ap, vss));

        // EN low holds the loop at VSS
        I(x, vss) <+ (1.0 - on) * V(x, vss) * 1e-3;
        I(vo1, vss) <+ (1.0 - on) * V(vo1, vss) * 1e-3;

        // pins that the model does not drive
        I(iref, vss) <+ g_iref * V(iref, vss);
        I(fout, vss) <+ V(fout, vss) * 1e-3;
    end
endmodule
