// gl2spice_tie_open.v : a tie cell with neither output connected
module tie_open(y, a);
  input a;
  output y;
  cell_inv u_inv (.Y(y), .A(a));
  cell_tie u_tie ();
endmodule
