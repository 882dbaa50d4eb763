`timescale 1ns/1ps

// ngspice's icarus shim steps vvp in whole time units, and the rtl has no timescale of its own,
// so ladder_ctrl is compiled after this file and takes its 1 ns unit
module ladder_ctrl_cosim (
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

  ladder_ctrl dut (.*);

endmodule
