// gl2spice_garbled.v : an instance with a broken pin list
module garbled(y, a);
  input a;
  output y;
  cell_inv u_inv (.A(a) .Y(y));
endmodule
