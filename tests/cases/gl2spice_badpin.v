// gl2spice_badpin.v : a pin that the cell does not have
module badpin(y, a);
  input a;
  output y;
  cell_inv u_inv (.A(a), .Z(y));
endmodule
