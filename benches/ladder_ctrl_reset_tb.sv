`timescale 1ns/1ps

module ladder_ctrl_reset_tb;

  logic       clk, rst_n, ld, lp_in;
  logic [3:0] a_in;
  logic [4:0] tos_in;
  logic [2:0] t8_in;
  logic [3:0] a;
  logic       lp;
  logic [4:0] tos;
  logic [2:0] t8;

  integer seed = 11;
  integer samples = 0;

  ladder_ctrl dut (.*);

  // every output bit as printed, x and z included, then the values expected
  task automatic sample(input string phase, input int want_a, want_lp, want_tos, want_t8);
    $display("sample %s %b %b %b %b expect %0d %0d %0d %0d",
             phase, a, lp, tos, t8, want_a, want_lp, want_tos, want_t8);
    samples = samples + 1;
  endtask

  task automatic scramble;
    ld     = $random(seed);
    a_in   = $random(seed);
    lp_in  = $random(seed);
    tos_in = $random(seed);
    t8_in  = $random(seed);
  endtask

  task automatic unknown_data;
    a_in   = 'x;
    lp_in  = 'x;
    tos_in = 'x;
    t8_in  = 'x;
  endtask

  initial begin
    // reset from all unknown, with no clock edge
    #2 rst_n = 1'b0;
    #1 sample("async_from_unknown", 15, 1, 16, 4);

    // clocks with ld low and unknown data
    clk = 1'b0;
    ld = 1'b0;
    repeat (5) begin
      #5 clk = 1'b1;
      #2 sample("clocked_ld_low", 15, 1, 16, 4);
      #3 clk = 1'b0;
    end

    // clocks with ld and data driven at random
    repeat (5) begin
      scramble();
      #5 clk = 1'b1;
      #2 sample("clocked_random", 15, 1, 16, 4);
      #3 clk = 1'b0;
    end

    // release between edges, ld low, data unknown
    ld = 1'b0;
    unknown_data();
    #2 rst_n = 1'b1;
    repeat (4) begin
      #3 clk = 1'b1;
      #2 sample("released", 15, 1, 16, 4);
      #5 clk = 1'b0;
    end

    // load other values, then reset with the clock stopped high
    ld = 1'b1;
    a_in = 4'd5;
    lp_in = 1'b0;
    tos_in = 5'd9;
    t8_in = 3'd3;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    ld = 1'b0;
    unknown_data();
    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    #5 clk = 1'b1;
    #2 sample("loaded", 5, 0, 9, 3);
    #1 rst_n = 1'b0;
    #1 sample("async_clock_high", 15, 1, 16, 4);

    // reset asserted again during a transition, clock stopped low
    #6 clk = 1'b0;
    rst_n = 1'b1;
    ld = 1'b1;
    a_in = 4'd0;
    lp_in = 1'b0;
    tos_in = 5'd9;
    t8_in = 3'd3;
    #5 clk = 1'b1;
    #2 sample("holding", 15, 0, 9, 3);
    ld = 1'b0;
    #3 clk = 1'b0;
    #1 rst_n = 1'b0;
    #1 sample("async_during_hold", 15, 1, 16, 4);
    repeat (4) begin
      #4 clk = 1'b1;
      #2 sample("held_in_reset", 15, 1, 16, 4);
      #4 clk = 1'b0;
    end

    $display("done %0d", samples);
    $finish;
  end

endmodule
