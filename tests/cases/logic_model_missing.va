module m(in, out);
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
  parameter real gain_fast_13 = 0.223872;
  parameter real gain_fast_14 = 0.199526;
  parameter real gain_fast_15 = 0.177828;
  parameter real gain_lp_0 = 0.500000;
  parameter real gain_lp_1 = 0.445625;
  parameter real gain_lp_2 = 0.397164;
  parameter real gain_lp_3 = 0.353973;
  parameter real gain_lp_4 = 0.315479;
  parameter real gain_lp_5 = 0.281171;
  parameter real gain_lp_6 = 0.250594;
  parameter real gain_lp_7 = 0.223342;
  parameter real gain_lp_8 = 0.199054;
  parameter real gain_lp_9 = 0.177407;
  parameter real gain_lp_10 = 0.158114;
  parameter real gain_lp_11 = 0.140919;
  parameter real gain_lp_12 = 0.125594;
  parameter real gain_lp_13 = 0.111936;
  parameter real gain_lp_14 = 0.099763;
  parameter real gain_lp_15 = 0.088914;
endmodule
