// gl2spice_assign.v : an assign, which has no SPICE element
module alias(y, a);
  input a;
  output y;
  assign y = a;
endmodule
