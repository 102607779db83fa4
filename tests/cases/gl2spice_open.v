// gl2spice_open.v : a flop with its reset pin left open
module open_reset(q, clk, d);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 u_flop (.Q(q), .D(d), .CLK(clk));
endmodule
