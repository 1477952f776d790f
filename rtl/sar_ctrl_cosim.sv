// Packs sar_ctrl's ports into vectors for ngspice's d_cosim.
`timescale 1ns/1ps
module sar_ctrl_cosim (
  input  logic [3:0]  pins,      // clk, rst_n, pd, comp
  output logic [7:0]  switches,  // idle, trk, top, shrt, vcm, pdn, cmp, cmp_rst
  output logic [21:0] side_p,    // p_hi, p_lo
  output logic [21:0] side_n,    // n_hi, n_lo
  output logic [10:0] result     // data, valid
);

  // The Icarus bridge of d_cosim passes at most 32 bits a port, so the
  // outputs are split; d_cosim lists each port from its top bit down.
  sar_ctrl controller (
    .clk(pins[3]), .rst_n(pins[2]), .pd(pins[1]), .comp(pins[0]),
    .idle(switches[7]), .trk(switches[6]), .top(switches[5]), .shrt(switches[4]),
    .vcm(switches[3]), .pdn(switches[2]), .cmp(switches[1]), .cmp_rst(switches[0]),
    .p_hi(side_p[21:11]), .p_lo(side_p[10:0]), .n_hi(side_n[21:11]), .n_lo(side_n[10:0]),
    .data(result[10:1]), .valid(result[0])
  );

endmodule
