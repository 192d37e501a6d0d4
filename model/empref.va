// empref: the whole IP for system simulation, with the pins of cells/empref.spice
//
// The defaults of the fitted parameters are bench model's fit at tt. OpenVAF is continuous-time
// only, so every line is read through a smooth function of its voltage.

`include "constants.vams"
`include "disciplines.vams"

module empref_va(vdd, vss, vlogic, vref, trim4, trim3, trim2, trim1, trim0, trimh, cal, hold, eq, cmp, ok,
                 tc6, tc5, tc4, tc3, tc2, tc1, tc0);
  inout vdd, vss, vlogic, vref, trim4, trim3, trim2, trim1, trim0, trimh, cal, hold, eq, cmp, ok;
  inout tc6, tc5, tc4, tc3, tc2, tc1, tc0;
  electrical vdd, vss, vlogic, vref, trim4, trim3, trim2, trim1, trim0, trimh, cal, hold, eq, cmp, ok;
  electrical tc6, tc5, tc4, tc3, tc2, tc1, tc0;
  electrical core, loop, wfilt, zfilt, decision;

  // V_REF(T) = v0 + slope (T - T0) + bow (T - T0 - T ln(T/T0)) + curv f(T/T0), at mid code
  // and TC code 0
  // f is the net base current of the curvature pair, k x g(x; ap, ep) - r g(x; af, ef) with
  // g = x^-a exp(-e (1/x - 1)): the npn13G2 fits of doc/betafit.md, Qc on I_P (PTAT), Qd on I_Z
  parameter real tnom = 300.15;
  parameter real v0 = 1.2285447;
  parameter real slope = -7.45304e-6;
  parameter real bow = 8.33372e-4;
  parameter real curv = 2.924979e-2;
  parameter real curv_k = 2.0;
  parameter real curv_r = 2.9991;
  parameter real curv_ap = 0.8128;
  parameter real curv_ep = 2.6249;
  parameter real curv_af = 0.8625;
  parameter real curv_ef = 2.7377;

  // supply to V_REF, H(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2), s in units of 1/tau
  parameter real vdd_nom = 3.3;
  parameter real tau = 159.155e-6;
  parameter real b0 = -1.95966e-4;
  parameter real b1 = -1.42384e-5;
  parameter real b2 = 1.75116e-5;
  parameter real a1 = 5.16512e-2;
  parameter real a2 = 7.15433e-4;

  // OTA offset at its inputs in the closed loop, rising with the five-bit code c and the half
  // bit h: x = offset + mismatch + step (c - 16) + half h; V_REF moves by gain x (x - offset)
  // with the loop's time constant loop_tau (not fitted: its unity gain near 45 kHz at tt)
  // mismatch is the sample's own offset, zero for the typical part
  parameter real offset = 0.0502732e-3;
  parameter real mismatch = 0.0;
  parameter real step = 1.008702e-3;
  parameter real half = 0.501142e-3;
  parameter real gain = 15.901;
  parameter real loop_tau = 3.5e-6;

  // calibration comparator: cmp high when x passes quarter + trip, the quarter unit (on during
  // cal) plus the comparator's own trip point referred to its input
  parameter real quarter = 0.250571e-3;
  parameter real trip = -0.02180761e-3;
  parameter real cmp_width = 0.01e-3;
  parameter real cmp_tau = 0.5e-6;

  // TC trim: n unit sinks, n the magnitude on tc5..tc0, take current from Q8's node e8 (tc6 low,
  // V_REF rises) or from Q1's node a (tc6 high, V_REF falls). With x the drop on R1 over VT (the
  // loop makes it dVBE over VT) and s the sinks' current times R1 over VT:
  //   sinks at e8:  x = x0 + ln(1 / (1 - s/x)),  Q1 carries x
  //   sinks at a:   x = x0 - ln(1 / (1 - s/x)),  Q1 carries x - s   (in units of VT / R1)
  //   V_REF moves by VT (tc_gain (x - x0) + tc_vbe ln(Q1's current / x0))
  // the drop on R2 + 2 R0 and Q1's own VBE through R3. x0 = tc_x0 + tc_x0_t (T - T0) is dVBE over
  // VT at code 0, ln 8 and what the core adds to it, fitted to the drop on R1 at code 0.
  // s = n tc_unit_pos (1 + tc_unit_pos_t (T - T0)) or n tc_unit_neg (1 + tc_unit_neg_t (T - T0)):
  // each sign's unit, its own copy of I_P with its own drift, against VT / R1. As
  // VT = VT(T0) T / T0, the shift is (T / T0) S(code), apart from these small temperature terms. Sinks at a feed back, as x falls and their share s/x
  // grows, so S grows faster than linear towards -63. tc_gain (R2 + 2 R0 over R1, 17 units over
  // 2) and tc_vbe (1 + (R2 + 2 R0) / R3, 1 + 17/111) are the core's unit counts, not fitted.
  parameter real tc_gain = 8.5;
  parameter real tc_vbe = 1.15315315;
  parameter real tc_x0 = 2.13098457;
  parameter real tc_x0_t = 3.63719922e-4;
  parameter real tc_unit_pos = 7.88007655e-3;
  parameter real tc_unit_neg = 5.82974837e-3;
  parameter real tc_unit_pos_t = 2.38478918e-4;
  parameter real tc_unit_neg_t = 3.52537942e-4;

  // supply current iq(T) = iq0 + iq1 (T - T0) + iq2 (T - T0)^2 above the run level
  parameter real iq0 = 9.42652e-6;
  parameter real iq1 = 1.98650e-8;
  parameter real iq2 = -1.48270e-12;

  // levels not fitted: V_REF and the current come up near vdd_run, ok above vdd_ok
  parameter real vdd_run = 2.0;
  parameter real vdd_ok = 2.3;
  parameter real line_width = 0.02;
  parameter real rail_width = 0.05;
  parameter real rout = 1.0e3;

  real x, tk, f, vref_t, code, vl, rising, direct, gstate;
  real bit4, bit3, bit2, bit1, bit0, bith, calon, holdon, eqon, run, okon;
  real tcneg, tcmag, x0t, spos, sneg, xpos, xneg, tcshift;
  integer k;

  analog function real smoothstep;
    input level, width;
    real level, width;
    smoothstep = 0.5 * (1.0 + tanh(level / width));
  endfunction

  analog function real base;
    input xt, a, e;
    real xt, a, e;
    base = pow(xt, -a) * exp(-e * (1.0 / xt - 1.0));
  endfunction

  analog begin
    // The internal states are currents through 1 uS, near the circuit's own currents: at unit
    // scale, reltol=1e-4 stopped a transient at the controller's first event.
    gstate = 1e-6;
    vl = V(vlogic, vss);

    // control lines, each against half the logic rail; the MSB line is active low
    bit4 = 1.0 - smoothstep(V(trim4, vss) - 0.5 * vl, line_width);
    bit3 = smoothstep(V(trim3, vss) - 0.5 * vl, line_width);
    bit2 = smoothstep(V(trim2, vss) - 0.5 * vl, line_width);
    bit1 = smoothstep(V(trim1, vss) - 0.5 * vl, line_width);
    bit0 = smoothstep(V(trim0, vss) - 0.5 * vl, line_width);
    bith = smoothstep(V(trimh, vss) - 0.5 * vl, line_width);
    calon = smoothstep(V(cal, vss) - 0.5 * vl, line_width);
    holdon = smoothstep(V(hold, vss) - 0.5 * vl, line_width);
    eqon = smoothstep(V(eq, vss) - 0.5 * vl, line_width);
    code = 16.0 * bit4 + 8.0 * bit3 + 4.0 * bit2 + 2.0 * bit1 + bit0;
    // TC code: tc6 high for a negative code, tc5..tc0 its magnitude
    tcneg = smoothstep(V(tc6, vss) - 0.5 * vl, line_width);
    tcmag = 32.0 * smoothstep(V(tc5, vss) - 0.5 * vl, line_width)
      + 16.0 * smoothstep(V(tc4, vss) - 0.5 * vl, line_width)
      + 8.0 * smoothstep(V(tc3, vss) - 0.5 * vl, line_width)
      + 4.0 * smoothstep(V(tc2, vss) - 0.5 * vl, line_width)
      + 2.0 * smoothstep(V(tc1, vss) - 0.5 * vl, line_width)
      + smoothstep(V(tc0, vss) - 0.5 * vl, line_width);

    // supply present, and ok once it is high enough and the logic rail is there
    run = smoothstep(V(vdd, vss) - vdd_run, rail_width);
    okon = run * smoothstep(V(vdd, vss) - vdd_ok, rail_width) * smoothstep(vl - 0.5, rail_width);

    // offset at the OTA's inputs
    x = offset + mismatch + step * (code - 16.0) + half * bith;

    // core over temperature
    tk = $temperature;
    f = curv_k * (tk / tnom) * base(tk / tnom, curv_ap, curv_ep) - curv_r * base(tk / tnom, curv_af, curv_ef);
    vref_t = v0 + slope * (tk - tnom) + bow * (tk - tnom - tk * ln(tk / tnom)) + curv * f;

    // TC trim. Each branch equation is solved by fixed-point steps from x = tc_x0; a step
    // shrinks the error by s / (x (x - s)), under 0.2 at full scale, so twelve leave it below
    // 1e-8. At code 0, s = 0 and both stay at x0, which gives exactly no shift.
    x0t = tc_x0 + tc_x0_t * (tk - tnom);
    spos = tcmag * tc_unit_pos * (1.0 + tc_unit_pos_t * (tk - tnom));
    sneg = tcmag * tc_unit_neg * (1.0 + tc_unit_neg_t * (tk - tnom));
    xpos = x0t;
    xneg = x0t;
    for (k = 0; k < 12; k = k + 1) begin
      xpos = x0t + ln(1.0 / (1.0 - spos / xpos));
      xneg = x0t - ln(1.0 / (1.0 - sneg / xneg));
    end
    tcshift = $vt * ((1.0 - tcneg) * (tc_gain * (xpos - x0t) + tc_vbe * ln(xpos / x0t))
      + tcneg * (tc_gain * (xneg - x0t) + tc_vbe * ln((xneg - sneg) / x0t)));

    // supply transfer: a2 w'' + a1 w' + w = u, z = tau w', in the normalised time t / tau
    // H = b2/a2 + ((b0 - b2/a2) + (b1 - a1 b2/a2) s) / D(s), so no derivative reaches V_REF
    I(wfilt) <+ gstate * (a2 * tau * ddt(V(zfilt)) + a1 * V(zfilt) + V(wfilt) - (V(vdd, vss) - vdd_nom));
    I(zfilt) <+ gstate * (V(zfilt) - tau * ddt(V(wfilt)));
    direct = b2 / a2;

    // the loop's answer to the offset, first order at its own speed
    // Under hold and cal the OTA is cut from V_REF, which ihold keeps at its mid-code level.
    I(loop) <+ gstate * (V(loop) - gain * (1.0 - holdon) * (x - offset) + loop_tau * ddt(V(loop)));
    V(core) <+ run * (vref_t + tcshift + V(loop))
      + direct * (V(vdd, vss) - vdd_nom) + (b0 - direct) * V(wfilt) + (b1 - a1 * direct) * V(zfilt);
    I(vref, vss) <+ (V(vref, vss) - V(core)) / rout;

    // comparator: a first-order decision, cleared towards low while eq is high
    rising = calon * (1.0 - eqon) * smoothstep(x - quarter - trip, cmp_width);
    I(decision) <+ gstate * (V(decision) - rising + cmp_tau * ddt(V(decision)));
    V(cmp, vss) <+ vl * V(decision);
    V(ok, vss) <+ vl * okon;

    // supply current
    I(vdd, vss) <+ run * (iq0 + iq1 * (tk - tnom) + iq2 * (tk - tnom) * (tk - tnom));
  end
endmodule
