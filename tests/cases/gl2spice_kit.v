// gl2spice_kit.v : kit cells, for the pin order read from the PDK
module kit(q, clk, a, b, rst_n);
  input clk;
  input a;
  input b;
  input rst_n;
  output q;
  wire d;
  sky130_fd_sc_hd__nand2_1 u_nand (.Y(d), .B(b), .A(a));
  sky130_fd_sc_hd__dfrtp_1 u_flop (.Q(q), .RESET_B(rst_n), .D(d), .CLK(clk));
endmodule
