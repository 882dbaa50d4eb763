module ladder_ctrl #(
  // clocks that a OR new is held: five gate time constants at the slow corner fit in one
  parameter int HOLD = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ld,
  input  logic [3:0] a_in,
  input  logic       lp_in,
  input  logic [4:0] tos_in,
  input  logic [2:0] t8_in,
  output logic [3:0] a,
  output logic       lp,
  output logic [4:0] tos,
  output logic [2:0] t8
);

  localparam int CW = (HOLD > 1) ? $clog2(HOLD) : 1;

  logic [3:0]    target;
  logic          pending;
  logic [CW-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a       <= 4'd15;
      lp      <= 1'b1;
      tos     <= 5'd16;
      t8      <= 3'd4;
      target  <= 4'd15;
      pending <= 1'b0;
      count   <= '0;
    end else begin
      if (ld) begin
        lp  <= lp_in;
        tos <= tos_in;
        t8  <= t8_in;
      end

      // attenuate first: every bit of either code is set before any bit clears
      if (ld && a_in != (pending ? target : a)) begin
        a       <= a | a_in;
        target  <= a_in;
        pending <= 1'b1;
        count   <= CW'(HOLD - 1);
      end else if (pending) begin
        if (count != 0) begin
          count <= count - 1'b1;
        end else begin
          a       <= target;
          pending <= 1'b0;
        end
      end
    end
  end

endmodule
