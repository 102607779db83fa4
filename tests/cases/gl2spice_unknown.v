// gl2spice_unknown.v : a cell that the library does not hold
module unknown(y, a);
  input a;
  output y;
  cell_xor3 u_xor (.A(a), .B(a), .C(a), .X(y));
endmodule
