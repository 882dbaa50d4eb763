`include "disciplines.vams"
`include "constants.vams"

module maat_ladder_va(in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss);
  inout in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss;
  electrical in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss;
  electrical y, dy;

  // gain from v(in, cm) to out at low frequency, one for each state and range
  parameter real gain_fast_0 = 1.000000;
  parameter real gain_fast_1 = 0.891251;
  parameter real gain_fast_2 = 0.794328;
  parameter real gain_fast_3 = 0.707946;
  parameter real gain_fast_4 = 0.630957;
  parameter real gain_fast_5 = 0.562341;
  parameter real gain_fast_6 = 0.501187;
  parameter real gain_fast_7 = 0.446684;
  parameter real gain_fast_8 = 0.398107;
  parameter real gain_fast_9 = 0.354813;
  parameter real gain_fast_10 = 0.316228;
  parameter real gain_fast_11 = 0.281838;
  parameter real gain_fast_12 = 0.251189;
  parameter real gain_fast_13 = 0.223872;
  parameter real gain_fast_14 = 0.199526;
  parameter real gain_fast_15 = 0.177828;
  parameter real gain_lp_0 = 1.000000;
  parameter real gain_lp_1 = 0.891251;
  parameter real gain_lp_2 = 0.794328;
  parameter real gain_lp_3 = 0.707946;
  parameter real gain_lp_4 = 0.630957;
  parameter real gain_lp_5 = 0.562341;
  parameter real gain_lp_6 = 0.501187;
  parameter real gain_lp_7 = 0.446684;
  parameter real gain_lp_8 = 0.398107;
  parameter real gain_lp_9 = 0.354813;
  parameter real gain_lp_10 = 0.316228;
  parameter real gain_lp_11 = 0.281838;
  parameter real gain_lp_12 = 0.251189;
  parameter real gain_lp_13 = 0.223872;
  parameter real gain_lp_14 = 0.199526;
  parameter real gain_lp_15 = 0.177828;

  // closed-loop pole pair of each range
  parameter real f0_fast = 90e6 from (0:inf);
  parameter real q_fast = 0.6 from (0:inf);
  parameter real f0_lp = 35e6 from (0:inf);
  parameter real q_lp = 0.6 from (0:inf);

  // ports: attenuator input, common-mode driver, buffer output
  parameter real r_in = 2000 from (0:inf);
  parameter real cm_ratio = 0.4375;
  parameter real r_cm = 0.5 from (0:inf);
  parameter real gain_dc = 2.2857;
  parameter real vos_fast = 0;
  parameter real vos_lp = 0;
  parameter real r_out = 10 from (0:inf);

  real threshold, gain, f0, q, w0, vos, target;
  integer state, fast;

  analog begin
    threshold = 0.5*V(vdd, vss);
    state = (V(a0, vss) > threshold) + 2*(V(a1, vss) > threshold)
          + 4*(V(a2, vss) > threshold) + 8*(V(a3, vss) > threshold);
    fast = V(lp, vss) < threshold;

    case (state)
      0: gain = fast ? gain_fast_0 : gain_lp_0;
      1: gain = fast ? gain_fast_1 : gain_lp_1;
      2: gain = fast ? gain_fast_2 : gain_lp_2;
      3: gain = fast ? gain_fast_3 : gain_lp_3;
      4: gain = fast ? gain_fast_4 : gain_lp_4;
      5: gain = fast ? gain_fast_5 : gain_lp_5;
      6: gain = fast ? gain_fast_6 : gain_lp_6;
      7: gain = fast ? gain_fast_7 : gain_lp_7;
      8: gain = fast ? gain_fast_8 : gain_lp_8;
      9: gain = fast ? gain_fast_9 : gain_lp_9;
      10: gain = fast ? gain_fast_10 : gain_lp_10;
      11: gain = fast ? gain_fast_11 : gain_lp_11;
      12: gain = fast ? gain_fast_12 : gain_lp_12;
      13: gain = fast ? gain_fast_13 : gain_lp_13;
      14: gain = fast ? gain_fast_14 : gain_lp_14;
      15: gain = fast ? gain_fast_15 : gain_lp_15;
    endcase
    f0 = fast ? f0_fast : f0_lp;
    q = fast ? q_fast : q_lp;
    vos = fast ? vos_fast : vos_lp;
    w0 = 2*`M_PI*f0;

    // attenuator input seen from the preceding stage
    I(in, cm) <+ V(in, cm)/r_in;

    // cm held at the divided reference
    I(cm, vss) <+ (V(cm, vss) - cm_ratio*V(vocm, vss))/r_cm;

    // y/u = 1/(1 + s/(w0 q) + (s/w0)^2), with dy = (dy/dt)/w0; scaled by w0, because terms
    // divided by w0 stall the time step when a digital co-simulation switches the code pins
    I(y) <+ ddt(V(y)) - w0*V(dy);
    I(dy) <+ ddt(V(dy)) - w0*(gain*V(in, cm) - V(y) - V(dy)/q);

    // buffer referred to vss: cm and offset set the output level
    target = gain_dc*(V(cm, vss) + vos) + V(y);
    I(out, vss) <+ (V(out, vss) - target)/r_out;
  end

endmodule
