// UGLI mapping design

module ugli_map (
  input  a,
  input  b,
  input  c,
  input  d,
  input  e,
  input  enable,
  input  enable_n,
  output nand3_y,
  output nor4_y,
  output a2111oi_y,
  output inv_y,
  output nand2_y,
  output buf_x,
  output einvp_z,
  output ebufn2_z,
  output ebufn8_z
);

  // Logic for abc
  assign nand3_y = ~(a & b & c);
  assign nor4_y = ~(a | b | c | d);
  assign a2111oi_y = ~((a & b) | c | d | e);
  assign inv_y = ~a;
  assign nand2_y = ~(a & b);

  // Feed-through for the buffer
  // abc never maps a plain connection, so the mapping script places the library's buffer on it with insbuf.
  assign buf_x = e;

  // Three-state drivers
  // synth turns a 1'bz description into a plain connection and drops the enable with only a warning, and
  // abc has no three-state mapping, so the three-state cells are instantiated by name. Their pins are
  // still checked against the library.
  sky130_fd_sc_hd__einvp_1 einvp (.A(a), .TE(enable), .Z(einvp_z));
  sky130_fd_sc_hd__ebufn_2 ebufn2 (.A(b), .TE_B(enable_n), .Z(ebufn2_z));
  sky130_fd_sc_hd__ebufn_8 ebufn8 (.A(c), .TE_B(enable_n), .Z(ebufn8_z));

endmodule
