`include "disciplines.vams"
`include "constants.vams"

module maat_ladder_va(in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss);
  inout in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss;
  electrical in, cm, out, vocm, a0, a1, a2, a3, lp, vdd, vss;
  electrical lag, y, dy, hiss;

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

  // attenuator of each state and range: pole and zero as time constants, (1 + s tz)/(1 + s tp)
  parameter real tp_fast_0 = 1e-9 from (0:inf);
  parameter real tz_fast_0 = 1e-9;
  parameter real tp_fast_1 = 1e-9 from (0:inf);
  parameter real tz_fast_1 = 1e-9;
  parameter real tp_fast_2 = 1e-9 from (0:inf);
  parameter real tz_fast_2 = 1e-9;
  parameter real tp_fast_3 = 1e-9 from (0:inf);
  parameter real tz_fast_3 = 1e-9;
  parameter real tp_fast_4 = 1e-9 from (0:inf);
  parameter real tz_fast_4 = 1e-9;
  parameter real tp_fast_5 = 1e-9 from (0:inf);
  parameter real tz_fast_5 = 1e-9;
  parameter real tp_fast_6 = 1e-9 from (0:inf);
  parameter real tz_fast_6 = 1e-9;
  parameter real tp_fast_7 = 1e-9 from (0:inf);
  parameter real tz_fast_7 = 1e-9;
  parameter real tp_fast_8 = 1e-9 from (0:inf);
  parameter real tz_fast_8 = 1e-9;
  parameter real tp_fast_9 = 1e-9 from (0:inf);
  parameter real tz_fast_9 = 1e-9;
  parameter real tp_fast_10 = 1e-9 from (0:inf);
  parameter real tz_fast_10 = 1e-9;
  parameter real tp_fast_11 = 1e-9 from (0:inf);
  parameter real tz_fast_11 = 1e-9;
  parameter real tp_fast_12 = 1e-9 from (0:inf);
  parameter real tz_fast_12 = 1e-9;
  parameter real tp_fast_13 = 1e-9 from (0:inf);
  parameter real tz_fast_13 = 1e-9;
  parameter real tp_fast_14 = 1e-9 from (0:inf);
  parameter real tz_fast_14 = 1e-9;
  parameter real tp_fast_15 = 1e-9 from (0:inf);
  parameter real tz_fast_15 = 1e-9;
  parameter real tp_lp_0 = 1e-9 from (0:inf);
  parameter real tz_lp_0 = 1e-9;
  parameter real tp_lp_1 = 1e-9 from (0:inf);
  parameter real tz_lp_1 = 1e-9;
  parameter real tp_lp_2 = 1e-9 from (0:inf);
  parameter real tz_lp_2 = 1e-9;
  parameter real tp_lp_3 = 1e-9 from (0:inf);
  parameter real tz_lp_3 = 1e-9;
  parameter real tp_lp_4 = 1e-9 from (0:inf);
  parameter real tz_lp_4 = 1e-9;
  parameter real tp_lp_5 = 1e-9 from (0:inf);
  parameter real tz_lp_5 = 1e-9;
  parameter real tp_lp_6 = 1e-9 from (0:inf);
  parameter real tz_lp_6 = 1e-9;
  parameter real tp_lp_7 = 1e-9 from (0:inf);
  parameter real tz_lp_7 = 1e-9;
  parameter real tp_lp_8 = 1e-9 from (0:inf);
  parameter real tz_lp_8 = 1e-9;
  parameter real tp_lp_9 = 1e-9 from (0:inf);
  parameter real tz_lp_9 = 1e-9;
  parameter real tp_lp_10 = 1e-9 from (0:inf);
  parameter real tz_lp_10 = 1e-9;
  parameter real tp_lp_11 = 1e-9 from (0:inf);
  parameter real tz_lp_11 = 1e-9;
  parameter real tp_lp_12 = 1e-9 from (0:inf);
  parameter real tz_lp_12 = 1e-9;
  parameter real tp_lp_13 = 1e-9 from (0:inf);
  parameter real tz_lp_13 = 1e-9;
  parameter real tp_lp_14 = 1e-9 from (0:inf);
  parameter real tz_lp_14 = 1e-9;
  parameter real tp_lp_15 = 1e-9 from (0:inf);
  parameter real tz_lp_15 = 1e-9;

  // attenuator input of each state and range, conductance and capacitance to cm
  parameter real g_in_fast_0 = 5e-4 from (0:inf);
  parameter real c_in_fast_0 = 0 from [0:inf);
  parameter real g_in_fast_1 = 5e-4 from (0:inf);
  parameter real c_in_fast_1 = 0 from [0:inf);
  parameter real g_in_fast_2 = 5e-4 from (0:inf);
  parameter real c_in_fast_2 = 0 from [0:inf);
  parameter real g_in_fast_3 = 5e-4 from (0:inf);
  parameter real c_in_fast_3 = 0 from [0:inf);
  parameter real g_in_fast_4 = 5e-4 from (0:inf);
  parameter real c_in_fast_4 = 0 from [0:inf);
  parameter real g_in_fast_5 = 5e-4 from (0:inf);
  parameter real c_in_fast_5 = 0 from [0:inf);
  parameter real g_in_fast_6 = 5e-4 from (0:inf);
  parameter real c_in_fast_6 = 0 from [0:inf);
  parameter real g_in_fast_7 = 5e-4 from (0:inf);
  parameter real c_in_fast_7 = 0 from [0:inf);
  parameter real g_in_fast_8 = 5e-4 from (0:inf);
  parameter real c_in_fast_8 = 0 from [0:inf);
  parameter real g_in_fast_9 = 5e-4 from (0:inf);
  parameter real c_in_fast_9 = 0 from [0:inf);
  parameter real g_in_fast_10 = 5e-4 from (0:inf);
  parameter real c_in_fast_10 = 0 from [0:inf);
  parameter real g_in_fast_11 = 5e-4 from (0:inf);
  parameter real c_in_fast_11 = 0 from [0:inf);
  parameter real g_in_fast_12 = 5e-4 from (0:inf);
  parameter real c_in_fast_12 = 0 from [0:inf);
  parameter real g_in_fast_13 = 5e-4 from (0:inf);
  parameter real c_in_fast_13 = 0 from [0:inf);
  parameter real g_in_fast_14 = 5e-4 from (0:inf);
  parameter real c_in_fast_14 = 0 from [0:inf);
  parameter real g_in_fast_15 = 5e-4 from (0:inf);
  parameter real c_in_fast_15 = 0 from [0:inf);
  parameter real g_in_lp_0 = 5e-4 from (0:inf);
  parameter real c_in_lp_0 = 0 from [0:inf);
  parameter real g_in_lp_1 = 5e-4 from (0:inf);
  parameter real c_in_lp_1 = 0 from [0:inf);
  parameter real g_in_lp_2 = 5e-4 from (0:inf);
  parameter real c_in_lp_2 = 0 from [0:inf);
  parameter real g_in_lp_3 = 5e-4 from (0:inf);
  parameter real c_in_lp_3 = 0 from [0:inf);
  parameter real g_in_lp_4 = 5e-4 from (0:inf);
  parameter real c_in_lp_4 = 0 from [0:inf);
  parameter real g_in_lp_5 = 5e-4 from (0:inf);
  parameter real c_in_lp_5 = 0 from [0:inf);
  parameter real g_in_lp_6 = 5e-4 from (0:inf);
  parameter real c_in_lp_6 = 0 from [0:inf);
  parameter real g_in_lp_7 = 5e-4 from (0:inf);
  parameter real c_in_lp_7 = 0 from [0:inf);
  parameter real g_in_lp_8 = 5e-4 from (0:inf);
  parameter real c_in_lp_8 = 0 from [0:inf);
  parameter real g_in_lp_9 = 5e-4 from (0:inf);
  parameter real c_in_lp_9 = 0 from [0:inf);
  parameter real g_in_lp_10 = 5e-4 from (0:inf);
  parameter real c_in_lp_10 = 0 from [0:inf);
  parameter real g_in_lp_11 = 5e-4 from (0:inf);
  parameter real c_in_lp_11 = 0 from [0:inf);
  parameter real g_in_lp_12 = 5e-4 from (0:inf);
  parameter real c_in_lp_12 = 0 from [0:inf);
  parameter real g_in_lp_13 = 5e-4 from (0:inf);
  parameter real c_in_lp_13 = 0 from [0:inf);
  parameter real g_in_lp_14 = 5e-4 from (0:inf);
  parameter real c_in_lp_14 = 0 from [0:inf);
  parameter real g_in_lp_15 = 5e-4 from (0:inf);
  parameter real c_in_lp_15 = 0 from [0:inf);

  // buffer's closed-loop pole pair of each range
  parameter real f0_fast = 90e6 from (0:inf);
  parameter real q_fast = 0.6 from (0:inf);
  parameter real f0_lp = 35e6 from (0:inf);
  parameter real q_lp = 0.6 from (0:inf);

  // buffer's real zero of each range, as a time constant, (1 + s lead) on the pair
  parameter real lead_fast = 0 from [0:inf);
  parameter real lead_lp = 0 from [0:inf);

  // output: limits and static curve of each range, out - level = b + k2 b^2 + k3 b^3 of the buffered b
  parameter real v_low_fast = 0;
  parameter real v_high_fast = 1.8;
  parameter real k2_fast = 0;
  parameter real k3_fast = 0;
  parameter real v_low_lp = 0;
  parameter real v_high_lp = 1.8;
  parameter real k2_lp = 0;
  parameter real k3_lp = 0;
  parameter real knee = 2e-3 from (0:inf);

  // output noise of each range, white density (V/sqrt(Hz)) and flicker corner, at the pair's input
  parameter real noise_fast = 0 from [0:inf);
  parameter real corner_fast = 0 from [0:inf);
  parameter real noise_lp = 0 from [0:inf);
  parameter real corner_lp = 0 from [0:inf);

  // supply current of each range
  parameter real idd_fast = 0;
  parameter real idd_lp = 0;

  // common mode and output level
  parameter real cm_ratio = 0.4375;
  parameter real r_cm = 0.5 from (0:inf);
  parameter real gain_dc = 2.2857;
  parameter real vos_fast = 0;
  parameter real vos_lp = 0;
  parameter real r_out = 10 from (0:inf);

  real threshold, gain, tp, tz, g_in, c_in, f0, q, lead, w0, vos, v_low, v_high, k2, k3, density, corner;
  real level, u, att, buffered, shaped, below, target;
  integer state, fast;

  analog begin
    threshold = 0.5*V(vdd, vss);
    state = (V(a0, vss) > threshold) + 2*(V(a1, vss) > threshold)
          + 4*(V(a2, vss) > threshold) + 8*(V(a3, vss) > threshold);
    fast = V(lp, vss) < threshold;

    if (fast) begin
      case (state)
        0: begin gain = gain_fast_0; tp = tp_fast_0; tz = tz_fast_0; g_in = g_in_fast_0; c_in = c_in_fast_0; end
        1: begin gain = gain_fast_1; tp = tp_fast_1; tz = tz_fast_1; g_in = g_in_fast_1; c_in = c_in_fast_1; end
        2: begin gain = gain_fast_2; tp = tp_fast_2; tz = tz_fast_2; g_in = g_in_fast_2; c_in = c_in_fast_2; end
        3: begin gain = gain_fast_3; tp = tp_fast_3; tz = tz_fast_3; g_in = g_in_fast_3; c_in = c_in_fast_3; end
        4: begin gain = gain_fast_4; tp = tp_fast_4; tz = tz_fast_4; g_in = g_in_fast_4; c_in = c_in_fast_4; end
        5: begin gain = gain_fast_5; tp = tp_fast_5; tz = tz_fast_5; g_in = g_in_fast_5; c_in = c_in_fast_5; end
        6: begin gain = gain_fast_6; tp = tp_fast_6; tz = tz_fast_6; g_in = g_in_fast_6; c_in = c_in_fast_6; end
        7: begin gain = gain_fast_7; tp = tp_fast_7; tz = tz_fast_7; g_in = g_in_fast_7; c_in = c_in_fast_7; end
        8: begin gain = gain_fast_8; tp = tp_fast_8; tz = tz_fast_8; g_in = g_in_fast_8; c_in = c_in_fast_8; end
        9: begin gain = gain_fast_9; tp = tp_fast_9; tz = tz_fast_9; g_in = g_in_fast_9; c_in = c_in_fast_9; end
        10: begin gain = gain_fast_10; tp = tp_fast_10; tz = tz_fast_10; g_in = g_in_fast_10; c_in = c_in_fast_10; end
        11: begin gain = gain_fast_11; tp = tp_fast_11; tz = tz_fast_11; g_in = g_in_fast_11; c_in = c_in_fast_11; end
        12: begin gain = gain_fast_12; tp = tp_fast_12; tz = tz_fast_12; g_in = g_in_fast_12; c_in = c_in_fast_12; end
        13: begin gain = gain_fast_13; tp = tp_fast_13; tz = tz_fast_13; g_in = g_in_fast_13; c_in = c_in_fast_13; end
        14: begin gain = gain_fast_14; tp = tp_fast_14; tz = tz_fast_14; g_in = g_in_fast_14; c_in = c_in_fast_14; end
        15: begin gain = gain_fast_15; tp = tp_fast_15; tz = tz_fast_15; g_in = g_in_fast_15; c_in = c_in_fast_15; end
      endcase
    end
    else begin
      case (state)
        0: begin gain = gain_lp_0; tp = tp_lp_0; tz = tz_lp_0; g_in = g_in_lp_0; c_in = c_in_lp_0; end
        1: begin gain = gain_lp_1; tp = tp_lp_1; tz = tz_lp_1; g_in = g_in_lp_1; c_in = c_in_lp_1; end
        2: begin gain = gain_lp_2; tp = tp_lp_2; tz = tz_lp_2; g_in = g_in_lp_2; c_in = c_in_lp_2; end
        3: begin gain = gain_lp_3; tp = tp_lp_3; tz = tz_lp_3; g_in = g_in_lp_3; c_in = c_in_lp_3; end
        4: begin gain = gain_lp_4; tp = tp_lp_4; tz = tz_lp_4; g_in = g_in_lp_4; c_in = c_in_lp_4; end
        5: begin gain = gain_lp_5; tp = tp_lp_5; tz = tz_lp_5; g_in = g_in_lp_5; c_in = c_in_lp_5; end
        6: begin gain = gain_lp_6; tp = tp_lp_6; tz = tz_lp_6; g_in = g_in_lp_6; c_in = c_in_lp_6; end
        7: begin gain = gain_lp_7; tp = tp_lp_7; tz = tz_lp_7; g_in = g_in_lp_7; c_in = c_in_lp_7; end
        8: begin gain = gain_lp_8; tp = tp_lp_8; tz = tz_lp_8; g_in = g_in_lp_8; c_in = c_in_lp_8; end
        9: begin gain = gain_lp_9; tp = tp_lp_9; tz = tz_lp_9; g_in = g_in_lp_9; c_in = c_in_lp_9; end
        10: begin gain = gain_lp_10; tp = tp_lp_10; tz = tz_lp_10; g_in = g_in_lp_10; c_in = c_in_lp_10; end
        11: begin gain = gain_lp_11; tp = tp_lp_11; tz = tz_lp_11; g_in = g_in_lp_11; c_in = c_in_lp_11; end
        12: begin gain = gain_lp_12; tp = tp_lp_12; tz = tz_lp_12; g_in = g_in_lp_12; c_in = c_in_lp_12; end
        13: begin gain = gain_lp_13; tp = tp_lp_13; tz = tz_lp_13; g_in = g_in_lp_13; c_in = c_in_lp_13; end
        14: begin gain = gain_lp_14; tp = tp_lp_14; tz = tz_lp_14; g_in = g_in_lp_14; c_in = c_in_lp_14; end
        15: begin gain = gain_lp_15; tp = tp_lp_15; tz = tz_lp_15; g_in = g_in_lp_15; c_in = c_in_lp_15; end
      endcase
    end
    f0 = fast ? f0_fast : f0_lp;
    q = fast ? q_fast : q_lp;
    lead = fast ? lead_fast : lead_lp;
    vos = fast ? vos_fast : vos_lp;
    v_low = fast ? v_low_fast : v_low_lp;
    v_high = fast ? v_high_fast : v_high_lp;
    k2 = fast ? k2_fast : k2_lp;
    k3 = fast ? k3_fast : k3_lp;
    density = fast ? noise_fast : noise_lp;
    corner = fast ? corner_fast : corner_lp;
    w0 = 2*`M_PI*f0;

    // input taken from cm's regulated level, not from the cm pin, because each state's fitted
    // response already carries the cm driver's impedance
    level = cm_ratio*V(vocm, vss);
    u = V(in, vss) - level;

    // attenuator input seen from the preceding stage
    I(in, cm) <+ g_in*u + c_in*ddt(u);

    // cm held at the divided reference
    I(cm, vss) <+ (V(cm, vss) - level)/r_cm;

    // attenuator, gain*(1 + s tz)/(1 + s tp), its pole on lag
    I(lag) <+ ddt(V(lag)) - (u - V(lag))/tp;
    att = gain*(tz/tp*u + (1 - tz/tp)*V(lag));

    // output noise as a voltage on a 1 Ohm node
    I(hiss) <+ V(hiss);
    I(hiss) <+ white_noise(density*density, "white");
    I(hiss) <+ flicker_noise(density*density*corner, 1, "flicker");

    // y/u = 1/(1 + s/(w0 q) + (s/w0)^2), with dy = (dy/dt)/w0; scaled by w0, because terms
    // divided by w0 stall the time step when a digital co-simulation switches the code pins
    I(y) <+ ddt(V(y)) - w0*V(dy);
    I(dy) <+ ddt(V(dy)) - w0*(att + V(hiss) - V(y) - V(dy)/q);

    // buffer's zero, (1 + s lead) on the pair
    buffered = V(y) + lead*w0*V(dy);

    // buffer referred to vss: cm level and offset, then the static curve and the limits as a
    // smooth minimum and maximum
    shaped = gain_dc*(level + vos) + buffered + k2*buffered*buffered + k3*buffered*buffered*buffered;
    below = 0.5*(shaped + v_high - sqrt((shaped - v_high)*(shaped - v_high) + knee*knee));
    target = 0.5*(below + v_low + sqrt((below - v_low)*(below - v_low) + knee*knee));
    I(out, vss) <+ (V(out, vss) - target)/r_out;

    // supply
    I(vdd, vss) <+ fast ? idd_fast : idd_lp;
  end

endmodule
