// gl2spice_good.v : two gates, escaped names, an unused tie output
module good(y, a, b);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire \n[0] ;
  wire high;
  /* the pins are listed out of order */
  cell_nand2 u_nand (
    .B(b),
    .Y(\n[0] ),
    .A(a)
  );
  cell_inv \u_inv$1  (.Y(y), .A(\n[0] ));
  cell_tie u_tie (.HI(high));
endmodule
