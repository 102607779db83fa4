// gl2spice_constant.v : a constant on a pin instead of a tie cell
module constant(y, a);
  input a;
  output y;
  cell_nand2 u_nand (.A(a), .B(1'b1), .Y(y));
endmodule
