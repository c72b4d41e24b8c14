// THIPS at one frequency: each state's complex gain and the detector's law, with
// parameters from block runs at one corner (thips/model.py writes the card).
//
// A complex admittance y = a + jb at the card's frequency f0 is made continuous-time as
// a*v + (b/w0)*ddt(v), which is exact at f0 and only there. Along the signal path each
// signal x travels with x' = ddt(x)/w0, which is x a quarter period ahead at f0: a complex
// transfer k = a + jb gives a*x + b*x', and its own quarter-period signal a*x' - b*x, also
// exact at f0. The input is differentiated once, and no derivative is nested, since nested
// derivatives of a stepped input stall the transient.

`include "disciplines.vams"
`include "constants.vams"

// tanh's describing function is 1 dB below its slope at an amplitude of 0.7127
`define TANH_1DB 0.7127

// the squared output is carried in mV^2, so that small readings stay well above vntol
`define SQUARE 1e-6
// an inductive input's or output's current is carried as volts across 1 kohm
`define COIL_OHM 1e3

// one half group: its four states weighted by how high its two gate lines are
`define HALF_GROUP(line_a, line_b, plus_re, plus_im, minus_re, minus_im, outp_re, outp_im, outn_re, outn_im, sum_re, sum_im) \
    a = level(V(line_a, vss), V(vdd, vss), gate_width); \
    b = level(V(line_b, vss), V(vdd, vss), gate_width); \
    sum_re = sum_re + a * b * plus_re + (1 - a) * (1 - b) * minus_re + a * (1 - b) * outp_re + (1 - a) * b * outn_re; \
    sum_im = sum_im + a * b * plus_im + (1 - a) * (1 - b) * minus_im + a * (1 - b) * outp_im + (1 - a) * b * outn_im;

module thips_model(rfin_p, rfin_n, rfout_p, rfout_n,
                   g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12, g13, g14, g15, g16, g17, g18, g19,
                   g20, g21, g22, g23, g24, g25, g26, g27, g28, g29, g30, g31, g32, g33, g34, g35, g36, g37, g38, g39,
                   det_out, det_ref, vdd, vss);
    inout rfin_p, rfin_n, rfout_p, rfout_n, det_out, det_ref, vdd, vss;
    input g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12, g13, g14, g15, g16, g17, g18, g19,
          g20, g21, g22, g23, g24, g25, g26, g27, g28, g29, g30, g31, g32, g33, g34, g35, g36, g37, g38, g39;
    electrical rfin_p, rfin_n, rfout_p, rfout_n, det_out, det_ref, vdd, vss;
    electrical g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12, g13, g14, g15, g16, g17, g18, g19,
               g20, g21, g22, g23, g24, g25, g26, g27, g28, g29, g30, g31, g32, g33, g34, g35, g36, g37, g38, g39;

    // core outputs, the input a quarter period ahead, an inductive input's and output's current,
    // detector filter
    electrical outp, outn, ahead, coil, coil_out, square, power_1, power_2;

    parameter real f0 = 19.5e9 from (0:inf);
    parameter real gate_width = 0.02 from (0:inf);

    // input match: differential admittance between rfin_p and rfin_n
    parameter real y_in_re = 0.01;
    parameter real y_in_im = 0.0;

    // QAF: buffer gate voltages against the input voltage, with the buffers as load
    parameter real h_i_re = 0.5;
    parameter real h_i_im = 0.0;
    parameter real h_q_re = 0.0;
    parameter real h_q_im = 0.5;

    // buffers: drain current difference against gate voltage difference, arrays as load,
    // and the gate amplitude at which the whole path was 1 dB compressed in its block run
    parameter real gm_i_re = 0.016;
    parameter real gm_i_im = 0.0;
    parameter real gm_q_re = 0.016;
    parameter real gm_q_im = 0.0;
    parameter real v1db_i = 0.4 from (0:inf);
    parameter real v1db_q = 0.4 from (0:inf);

    // the dark word's current difference at the outputs, against the input voltage
    parameter real y_dark_re = 0.0;
    parameter real y_dark_im = 0.0;

    // half groups: output current difference against drain current difference, as a
    // change from the dark word, for each state
    parameter real i0_plus_re = 0.0, i0_plus_im = 0.0, i0_minus_re = 0.0, i0_minus_im = 0.0, i0_outp_re = 0.0, i0_outp_im = 0.0, i0_outn_re = 0.0, i0_outn_im = 0.0;
    parameter real i1_plus_re = 0.0, i1_plus_im = 0.0, i1_minus_re = 0.0, i1_minus_im = 0.0, i1_outp_re = 0.0, i1_outp_im = 0.0, i1_outn_re = 0.0, i1_outn_im = 0.0;
    parameter real i2_plus_re = 0.0, i2_plus_im = 0.0, i2_minus_re = 0.0, i2_minus_im = 0.0, i2_outp_re = 0.0, i2_outp_im = 0.0, i2_outn_re = 0.0, i2_outn_im = 0.0;
    parameter real i3_plus_re = 0.0, i3_plus_im = 0.0, i3_minus_re = 0.0, i3_minus_im = 0.0, i3_outp_re = 0.0, i3_outp_im = 0.0, i3_outn_re = 0.0, i3_outn_im = 0.0;
    parameter real i4_plus_re = 0.0, i4_plus_im = 0.0, i4_minus_re = 0.0, i4_minus_im = 0.0, i4_outp_re = 0.0, i4_outp_im = 0.0, i4_outn_re = 0.0, i4_outn_im = 0.0;
    parameter real i5_plus_re = 0.0, i5_plus_im = 0.0, i5_minus_re = 0.0, i5_minus_im = 0.0, i5_outp_re = 0.0, i5_outp_im = 0.0, i5_outn_re = 0.0, i5_outn_im = 0.0;
    parameter real i6_plus_re = 0.0, i6_plus_im = 0.0, i6_minus_re = 0.0, i6_minus_im = 0.0, i6_outp_re = 0.0, i6_outp_im = 0.0, i6_outn_re = 0.0, i6_outn_im = 0.0;
    parameter real i7_plus_re = 0.0, i7_plus_im = 0.0, i7_minus_re = 0.0, i7_minus_im = 0.0, i7_outp_re = 0.0, i7_outp_im = 0.0, i7_outn_re = 0.0, i7_outn_im = 0.0;
    parameter real i8_plus_re = 0.0, i8_plus_im = 0.0, i8_minus_re = 0.0, i8_minus_im = 0.0, i8_outp_re = 0.0, i8_outp_im = 0.0, i8_outn_re = 0.0, i8_outn_im = 0.0;
    parameter real i9_plus_re = 0.0, i9_plus_im = 0.0, i9_minus_re = 0.0, i9_minus_im = 0.0, i9_outp_re = 0.0, i9_outp_im = 0.0, i9_outn_re = 0.0, i9_outn_im = 0.0;
    parameter real q0_plus_re = 0.0, q0_plus_im = 0.0, q0_minus_re = 0.0, q0_minus_im = 0.0, q0_outp_re = 0.0, q0_outp_im = 0.0, q0_outn_re = 0.0, q0_outn_im = 0.0;
    parameter real q1_plus_re = 0.0, q1_plus_im = 0.0, q1_minus_re = 0.0, q1_minus_im = 0.0, q1_outp_re = 0.0, q1_outp_im = 0.0, q1_outn_re = 0.0, q1_outn_im = 0.0;
    parameter real q2_plus_re = 0.0, q2_plus_im = 0.0, q2_minus_re = 0.0, q2_minus_im = 0.0, q2_outp_re = 0.0, q2_outp_im = 0.0, q2_outn_re = 0.0, q2_outn_im = 0.0;
    parameter real q3_plus_re = 0.0, q3_plus_im = 0.0, q3_minus_re = 0.0, q3_minus_im = 0.0, q3_outp_re = 0.0, q3_outp_im = 0.0, q3_outn_re = 0.0, q3_outn_im = 0.0;
    parameter real q4_plus_re = 0.0, q4_plus_im = 0.0, q4_minus_re = 0.0, q4_minus_im = 0.0, q4_outp_re = 0.0, q4_outp_im = 0.0, q4_outn_re = 0.0, q4_outn_im = 0.0;
    parameter real q5_plus_re = 0.0, q5_plus_im = 0.0, q5_minus_re = 0.0, q5_minus_im = 0.0, q5_outp_re = 0.0, q5_outp_im = 0.0, q5_outn_re = 0.0, q5_outn_im = 0.0;
    parameter real q6_plus_re = 0.0, q6_plus_im = 0.0, q6_minus_re = 0.0, q6_minus_im = 0.0, q6_outp_re = 0.0, q6_outp_im = 0.0, q6_outn_re = 0.0, q6_outn_im = 0.0;
    parameter real q7_plus_re = 0.0, q7_plus_im = 0.0, q7_minus_re = 0.0, q7_minus_im = 0.0, q7_outp_re = 0.0, q7_outp_im = 0.0, q7_outn_re = 0.0, q7_outn_im = 0.0;
    parameter real q8_plus_re = 0.0, q8_plus_im = 0.0, q8_minus_re = 0.0, q8_minus_im = 0.0, q8_outp_re = 0.0, q8_outp_im = 0.0, q8_outn_re = 0.0, q8_outn_im = 0.0;
    parameter real q9_plus_re = 0.0, q9_plus_im = 0.0, q9_minus_re = 0.0, q9_minus_im = 0.0, q9_outp_re = 0.0, q9_outp_im = 0.0, q9_outn_re = 0.0, q9_outn_im = 0.0;

    // output network: differential shunt at the core outputs (load, arrays, detector),
    // the series coupling of each side, differential shunt at rfout
    parameter real y_out_re = 0.015;
    parameter real y_out_im = 0.0;
    parameter real y_couple_re = 0.0;
    parameter real y_couple_im = 0.25;
    parameter real y_pad_re = 0.0;
    parameter real y_pad_im = 0.0;

    // detector: reading = dark + gain * p / (1 + (p / knee^2)^order), p the squared peak
    // differential amplitude at the core outputs, through two poles of tau
    parameter real det_ref_v = 0.9;
    parameter real det_dark_v = 0.0;
    parameter real det_gain = 30.0;
    parameter real det_knee_v = 0.02 from (0:inf);
    parameter real det_order = 2.0 from [1:inf);
    parameter real det_tau = 0.15e-9 from (0:inf);
    parameter real det_r_out = 800 from (0:inf);
    parameter real det_r_ref = 1000 from (0:inf);

    real w0, a, b, v_in, v_ahead, v_out, w_i_re, w_i_im, w_q_re, w_q_im, limit_i, limit_q;
    real gate_i, gate_i_ahead, gate_q, gate_q_ahead, drain_i, drain_i_ahead, drain_q, drain_q_ahead;
    real current, power, reading;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        level = 0.5 * (1 + tanh((v - supply / 2) / width));
    endfunction

    analog begin
        w0 = 2 * `M_PI * f0;

        // input match
        // A negative capacitance would make the transient unstable, so an inductive input
        // is an inductor, with 1 mohm in series to hold its current at DC.
        v_in = V(rfin_p, rfin_n);
        I(rfin_p, rfin_n) <+ y_in_re * v_in;
        if (y_in_im >= 0) begin
            I(rfin_p, rfin_n) <+ y_in_im / w0 * ddt(v_in);
            I(coil) <+ V(coil);
        end else begin
            I(rfin_p, rfin_n) <+ V(coil) / `COIL_OHM;
            I(coil) <+ -1 / (w0 * y_in_im) / `COIL_OHM * ddt(V(coil)) + 1e-6 * V(coil) - v_in;
        end

        I(ahead) <+ V(ahead) - ddt(v_in) / w0;
        v_ahead = V(ahead);

        // QAF
        gate_i = h_i_re * v_in + h_i_im * v_ahead;
        gate_i_ahead = h_i_re * v_ahead - h_i_im * v_in;
        gate_q = h_q_re * v_in + h_q_im * v_ahead;
        gate_q_ahead = h_q_re * v_ahead - h_q_im * v_in;

        // buffers, limited smoothly by tanh to the 1 dB point of the block run
        // The quarter-period signal is limited alike, which keeps the pair a quarter period
        // apart for the fundamental and for the third-order products near f0.
        limit_i = sqrt(gm_i_re * gm_i_re + gm_i_im * gm_i_im) * v1db_i / `TANH_1DB;
        limit_q = sqrt(gm_q_re * gm_q_re + gm_q_im * gm_q_im) * v1db_q / `TANH_1DB;
        drain_i = limit_i * tanh((gm_i_re * gate_i + gm_i_im * gate_i_ahead) / limit_i);
        drain_i_ahead = limit_i * tanh((gm_i_re * gate_i_ahead - gm_i_im * gate_i) / limit_i);
        drain_q = limit_q * tanh((gm_q_re * gate_q + gm_q_im * gate_q_ahead) / limit_q);
        drain_q_ahead = limit_q * tanh((gm_q_re * gate_q_ahead - gm_q_im * gate_q) / limit_q);

        // steering arrays
        w_i_re = 0;
        w_i_im = 0;
        w_q_re = 0;
        w_q_im = 0;
        `HALF_GROUP(g0, g1, i0_plus_re, i0_plus_im, i0_minus_re, i0_minus_im, i0_outp_re, i0_outp_im, i0_outn_re, i0_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g2, g3, i1_plus_re, i1_plus_im, i1_minus_re, i1_minus_im, i1_outp_re, i1_outp_im, i1_outn_re, i1_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g4, g5, i2_plus_re, i2_plus_im, i2_minus_re, i2_minus_im, i2_outp_re, i2_outp_im, i2_outn_re, i2_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g6, g7, i3_plus_re, i3_plus_im, i3_minus_re, i3_minus_im, i3_outp_re, i3_outp_im, i3_outn_re, i3_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g8, g9, i4_plus_re, i4_plus_im, i4_minus_re, i4_minus_im, i4_outp_re, i4_outp_im, i4_outn_re, i4_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g10, g11, i5_plus_re, i5_plus_im, i5_minus_re, i5_minus_im, i5_outp_re, i5_outp_im, i5_outn_re, i5_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g12, g13, i6_plus_re, i6_plus_im, i6_minus_re, i6_minus_im, i6_outp_re, i6_outp_im, i6_outn_re, i6_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g14, g15, i7_plus_re, i7_plus_im, i7_minus_re, i7_minus_im, i7_outp_re, i7_outp_im, i7_outn_re, i7_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g16, g17, i8_plus_re, i8_plus_im, i8_minus_re, i8_minus_im, i8_outp_re, i8_outp_im, i8_outn_re, i8_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g18, g19, i9_plus_re, i9_plus_im, i9_minus_re, i9_minus_im, i9_outp_re, i9_outp_im, i9_outn_re, i9_outn_im, w_i_re, w_i_im)
        `HALF_GROUP(g20, g21, q0_plus_re, q0_plus_im, q0_minus_re, q0_minus_im, q0_outp_re, q0_outp_im, q0_outn_re, q0_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g22, g23, q1_plus_re, q1_plus_im, q1_minus_re, q1_minus_im, q1_outp_re, q1_outp_im, q1_outn_re, q1_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g24, g25, q2_plus_re, q2_plus_im, q2_minus_re, q2_minus_im, q2_outp_re, q2_outp_im, q2_outn_re, q2_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g26, g27, q3_plus_re, q3_plus_im, q3_minus_re, q3_minus_im, q3_outp_re, q3_outp_im, q3_outn_re, q3_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g28, g29, q4_plus_re, q4_plus_im, q4_minus_re, q4_minus_im, q4_outp_re, q4_outp_im, q4_outn_re, q4_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g30, g31, q5_plus_re, q5_plus_im, q5_minus_re, q5_minus_im, q5_outp_re, q5_outp_im, q5_outn_re, q5_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g32, g33, q6_plus_re, q6_plus_im, q6_minus_re, q6_minus_im, q6_outp_re, q6_outp_im, q6_outn_re, q6_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g34, g35, q7_plus_re, q7_plus_im, q7_minus_re, q7_minus_im, q7_outp_re, q7_outp_im, q7_outn_re, q7_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g36, g37, q8_plus_re, q8_plus_im, q8_minus_re, q8_minus_im, q8_outp_re, q8_outp_im, q8_outn_re, q8_outn_im, w_q_re, w_q_im)
        `HALF_GROUP(g38, g39, q9_plus_re, q9_plus_im, q9_minus_re, q9_minus_im, q9_outp_re, q9_outp_im, q9_outn_re, q9_outn_im, w_q_re, w_q_im)

        // The arrays sink a current difference from outp and outn, half of it through a
        // branch between them.
        current = y_dark_re * v_in + y_dark_im * v_ahead
                + w_i_re * drain_i + w_i_im * drain_i_ahead
                + w_q_re * drain_q + w_q_im * drain_q_ahead;
        I(outp, outn) <+ current / 2;

        // output network
        // The tank at the outputs leaves their shunt inductive below its centre, and that
        // is an inductor, as at the input.
        v_out = V(outp, outn);
        I(outp, outn) <+ y_out_re * v_out;
        if (y_out_im >= 0) begin
            I(outp, outn) <+ y_out_im / w0 * ddt(v_out);
            I(coil_out) <+ V(coil_out);
        end else begin
            I(outp, outn) <+ V(coil_out) / `COIL_OHM;
            I(coil_out) <+ -1 / (w0 * y_out_im) / `COIL_OHM * ddt(V(coil_out)) + 1e-6 * V(coil_out) - v_out;
        end
        I(outp, rfout_p) <+ y_couple_re * V(outp, rfout_p) + y_couple_im / w0 * ddt(V(outp, rfout_p));
        I(outn, rfout_n) <+ y_couple_re * V(outn, rfout_n) + y_couple_im / w0 * ddt(V(outn, rfout_n));
        I(rfout_p, rfout_n) <+ y_pad_re * V(rfout_p, rfout_n) + y_pad_im / w0 * ddt(V(rfout_p, rfout_n));
        // outp and outn float at DC without a common-mode path
        I(outp, vss) <+ 1e-6 * V(outp, vss);
        I(outn, vss) <+ 1e-6 * V(outn, vss);

        // detector
        I(square) <+ V(square) - v_out * v_out / `SQUARE;
        I(power_1) <+ V(power_1) - V(square) + det_tau * ddt(V(power_1));
        I(power_2) <+ V(power_2) - V(power_1) + det_tau * ddt(V(power_2));
        power = 2 * V(power_2) * `SQUARE;
        reading = det_dark_v + det_gain * power / (1 + pow(max(power, 0) / (det_knee_v * det_knee_v), det_order));
        I(det_out, vss) <+ (V(det_out, vss) - det_ref_v - reading) / det_r_out;
        I(det_ref, vss) <+ (V(det_ref, vss) - det_ref_v) / det_r_ref;
    end
endmodule
