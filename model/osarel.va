// Small-signal stage, tuning bank and envelope detector of Osarel, fitted per corner.
`include "constants.vams"
`include "disciplines.vams"

// STAGE
// M1 in common source with the cascode M2 as a current buffer, between the core's rf, s, d and
// out ports. The residual admittance, g + jwc for each pair of ports with vdd among them, carries
// what these elements leave of the measured core: the supply decoupling, the cascode gate at vdd
// and the wiring. Every element is linear, so the AC response holds at any operating point.
module osarel_stage(rf, s, d, out, vdd);
  inout rf, s, d, out, vdd;
  electrical rf, s, d, out, vdd, g, x;

  parameter real cin = 2.4e-12 from (0:inf);   // input coupling
  parameter real crf = 0 from [0:inf);         // input coupling bottom plate
  parameter real rb = 20e3 from (0:inf);       // gate bias resistor to the filtered vb
  parameter real cgs = 0.6e-12 from (0:inf);   // M1 and the extra gate-source capacitor
  parameter real cgb = 0 from [0:inf);         // gate to substrate and wiring
  parameter real ggs = 0 from [0:inf);         // loss across the gate
  parameter real cgd = 0.1e-12 from [0:inf);
  parameter real gm = 0.1 from (0:inf);
  parameter real gmb = 0 from [0:inf);         // body effect of M1
  parameter real cm = 0 from [0:inf);          // transcapacitance, the lag of M1's channel charge
  parameter real gds = 5e-3 from [0:inf);
  parameter real cx = 0.3e-12 from (0:inf);    // cascode node
  parameter real gm2 = 0.1 from (0:inf);
  parameter real gds2 = 5e-3 from [0:inf);
  parameter real cd = 0.5e-12 from [0:inf);    // tank node, bank switches open
  parameter real gd = 0 from [0:inf);          // tank node loss, bank switches open
  parameter real cout = 0.7e-12 from (0:inf);  // output tap
  parameter real co = 0.05e-12 from [0:inf);   // output tap bottom plate
  parameter real cs = 0.2e-12 from [0:inf);    // source node

  // RESIDUAL ADMITTANCE, row and column in the order rf, s, d, out, vdd
  parameter real rg_00 = 0, rg_01 = 0, rg_02 = 0, rg_03 = 0, rg_04 = 0;
  parameter real rc_00 = 0, rc_01 = 0, rc_02 = 0, rc_03 = 0, rc_04 = 0;
  parameter real rg_10 = 0, rg_11 = 0, rg_12 = 0, rg_13 = 0, rg_14 = 0;
  parameter real rc_10 = 0, rc_11 = 0, rc_12 = 0, rc_13 = 0, rc_14 = 0;
  parameter real rg_20 = 0, rg_21 = 0, rg_22 = 0, rg_23 = 0, rg_24 = 0;
  parameter real rc_20 = 0, rc_21 = 0, rc_22 = 0, rc_23 = 0, rc_24 = 0;
  parameter real rg_30 = 0, rg_31 = 0, rg_32 = 0, rg_33 = 0, rg_34 = 0;
  parameter real rc_30 = 0, rc_31 = 0, rc_32 = 0, rc_33 = 0, rc_34 = 0;
  parameter real rg_40 = 0, rg_41 = 0, rg_42 = 0, rg_43 = 0, rg_44 = 0;
  parameter real rc_40 = 0, rc_41 = 0, rc_42 = 0, rc_43 = 0, rc_44 = 0;

  analog begin
    I(rf, g) <+ cin * ddt(V(rf, g));
    I(rf) <+ crf * ddt(V(rf));
    I(g) <+ V(g) / rb + cgb * ddt(V(g));
    I(g, s) <+ cgs * ddt(V(g, s)) + ggs * V(g, s);
    I(g, x) <+ cgd * ddt(V(g, x));
    I(x, s) <+ gm * V(g, s) - cm * ddt(V(g, s)) - gmb * V(s) + gds * V(x, s);
    I(x) <+ cx * ddt(V(x));
    I(d, x) <+ -gm2 * V(x) + gds2 * V(d, x);
    I(d) <+ cd * ddt(V(d)) + gd * V(d);
    I(d, out) <+ cout * ddt(V(d, out));
    I(out) <+ co * ddt(V(out));
    I(s) <+ cs * ddt(V(s));

    // RESIDUAL
    I(rf) <+ rg_00 * V(rf) + rg_01 * V(s) + rg_02 * V(d) + rg_03 * V(out) + rg_04 * V(vdd)
      + ddt(rc_00 * V(rf) + rc_01 * V(s) + rc_02 * V(d) + rc_03 * V(out) + rc_04 * V(vdd));
    I(s) <+ rg_10 * V(rf) + rg_11 * V(s) + rg_12 * V(d) + rg_13 * V(out) + rg_14 * V(vdd)
      + ddt(rc_10 * V(rf) + rc_11 * V(s) + rc_12 * V(d) + rc_13 * V(out) + rc_14 * V(vdd));
    I(d) <+ rg_20 * V(rf) + rg_21 * V(s) + rg_22 * V(d) + rg_23 * V(out) + rg_24 * V(vdd)
      + ddt(rc_20 * V(rf) + rc_21 * V(s) + rc_22 * V(d) + rc_23 * V(out) + rc_24 * V(vdd));
    I(out) <+ rg_30 * V(rf) + rg_31 * V(s) + rg_32 * V(d) + rg_33 * V(out) + rg_34 * V(vdd)
      + ddt(rc_30 * V(rf) + rc_31 * V(s) + rc_32 * V(d) + rc_33 * V(out) + rc_34 * V(vdd));
    I(vdd) <+ rg_40 * V(rf) + rg_41 * V(s) + rg_42 * V(d) + rg_43 * V(out) + rg_44 * V(vdd)
      + ddt(rc_40 * V(rf) + rc_41 * V(s) + rc_42 * V(d) + rc_43 * V(out) + rc_44 * V(vdd));
  end
endmodule

// BANK
// Each bit adds its capacitance and loss at the tank node while its control is high.
module osarel_bank(d, b0, b1, b2, b3, b4, vdd);
  inout d;
  input b0, b1, b2, b3, b4, vdd;
  electrical d, b0, b1, b2, b3, b4, vdd;

  parameter real c0 = 10e-15, c1 = 20e-15, c2 = 40e-15, c3 = 80e-15, c4 = 160e-15;
  parameter real g0 = 0, g1 = 0, g2 = 0, g3 = 0, g4 = 0;
  parameter real vs = 0.02 from (0:inf);       // width of the switching step

  real on0, on1, on2, on3, on4, c, g;

  analog begin
    on0 = 0.5 * (1 + tanh((V(b0) - 0.5 * V(vdd)) / vs));
    on1 = 0.5 * (1 + tanh((V(b1) - 0.5 * V(vdd)) / vs));
    on2 = 0.5 * (1 + tanh((V(b2) - 0.5 * V(vdd)) / vs));
    on3 = 0.5 * (1 + tanh((V(b3) - 0.5 * V(vdd)) / vs));
    on4 = 0.5 * (1 + tanh((V(b4) - 0.5 * V(vdd)) / vs));
    c = on0 * c0 + on1 * c1 + on2 * c2 + on3 * c3 + on4 * c4;
    g = on0 * g0 + on1 * g1 + on2 * g2 + on3 * g3 + on4 * g4;
    I(d) <+ c * ddt(V(d)) + g * V(d);
  end
endmodule

// DETECTOR
// Envelope level: the tank amplitude of the driven code comes from a table made with the
// fitted stage and bank at the tone. The follower's current, averaged over the carrier, is
// the tail current scaled by exp((vq - v(fs)) / nut) I0(k a / nut), so fs settles at vq with
// no tone and rises with the amplitude. The hold follows env plus its signed error, which grows
// with the level, while smp is high.
module osarel_detector(b0, b1, b2, b3, b4, det_en, smp, env, hold, vdd);
  input b0, b1, b2, b3, b4, det_en, smp, vdd;
  inout env, hold;
  electrical b0, b1, b2, b3, b4, det_en, smp, env, hold, vdd, fs;

  parameter real a0 = 0, a1 = 0, a2 = 0, a3 = 0, a4 = 0, a5 = 0, a6 = 0, a7 = 0;
  parameter real a8 = 0, a9 = 0, a10 = 0, a11 = 0, a12 = 0, a13 = 0, a14 = 0, a15 = 0;
  parameter real a16 = 0, a17 = 0, a18 = 0, a19 = 0, a20 = 0, a21 = 0, a22 = 0, a23 = 0;
  parameter real a24 = 0, a25 = 0, a26 = 0, a27 = 0, a28 = 0, a29 = 0, a30 = 0, a31 = 0;
  parameter real k = 0.6 from (0:inf);         // gate swing over tank swing
  parameter real nut = 0.035 from (0:inf);     // slope factor times kT/q
  parameter real vq = 0.6;                     // fs with no tone
  parameter real itail = 115e-6 from (0:inf);
  parameter real vsat = 0.05 from (0:inf);     // tail leaves saturation below this
  parameter real c1 = 2.2e-12 from (0:inf);
  parameter real rf = 900 from (0:inf);
  parameter real cenv = 1.45e-12 from (0:inf);
  parameter real chold = 1.45e-12 from (0:inf);
  parameter real gsw = 2e-3 from (0:inf);      // hold switch while smp is high
  parameter real eps = 1e-3;                   // signed hold error at vq
  parameter real eps_slope = 0;                // its growth with the level sampled
  parameter real vs = 0.02 from (0:inf);

  integer code;
  real amplitude, x, t, ln_i0, enable, closed;

  analog begin
    code = 0;
    if (V(b0) > 0.5 * V(vdd)) code = code + 1;
    if (V(b1) > 0.5 * V(vdd)) code = code + 2;
    if (V(b2) > 0.5 * V(vdd)) code = code + 4;
    if (V(b3) > 0.5 * V(vdd)) code = code + 8;
    if (V(b4) > 0.5 * V(vdd)) code = code + 16;
    case (code)
      0: amplitude = a0;   1: amplitude = a1;   2: amplitude = a2;   3: amplitude = a3;
      4: amplitude = a4;   5: amplitude = a5;   6: amplitude = a6;   7: amplitude = a7;
      8: amplitude = a8;   9: amplitude = a9;   10: amplitude = a10; 11: amplitude = a11;
      12: amplitude = a12; 13: amplitude = a13; 14: amplitude = a14; 15: amplitude = a15;
      16: amplitude = a16; 17: amplitude = a17; 18: amplitude = a18; 19: amplitude = a19;
      20: amplitude = a20; 21: amplitude = a21; 22: amplitude = a22; 23: amplitude = a23;
      24: amplitude = a24; 25: amplitude = a25; 26: amplitude = a26; 27: amplitude = a27;
      28: amplitude = a28; 29: amplitude = a29; 30: amplitude = a30; default: amplitude = a31;
    endcase

    // ln I0(x), Abramowitz and Stegun 9.8.1 and 9.8.2
    x = k * amplitude / nut;
    t = x / 3.75;
    if (x < 3.75)
      ln_i0 = ln(1 + t*t*(3.5156229 + t*t*(3.0899424 + t*t*(1.2067492
              + t*t*(0.2659732 + t*t*(0.0360768 + t*t*0.0045813))))));
    else
      ln_i0 = x - 0.5 * ln(x) + ln(0.39894228 + (0.01328592 + (0.00225319 + (-0.00157565
              + (0.00916281 + (-0.02057706 + (0.02635537 + (-0.01647633
              + 0.00392377 / t) / t) / t) / t) / t) / t) / t) / t);

    enable = 0.5 * (1 + tanh((V(det_en) - 0.5 * V(vdd)) / vs));
    closed = 0.5 * (1 + tanh((V(smp) - 0.5 * V(vdd)) / vs));

    // FOLLOWER AND TAIL
    I(vdd, fs) <+ enable * itail * limexp((vq - V(fs)) / nut + ln_i0);
    I(fs) <+ itail * (1 - exp(-max(V(fs), 0) / vsat)) + c1 * ddt(V(fs));

    // RIPPLE FILTER AND HOLD
    I(fs, env) <+ V(fs, env) / rf;
    I(env) <+ cenv * ddt(V(env));
    I(env, hold) <+ closed * gsw * (V(env) + eps + eps_slope * (V(env) - vq) - V(hold));
    I(hold) <+ chold * ddt(V(hold));
  end
endmodule
