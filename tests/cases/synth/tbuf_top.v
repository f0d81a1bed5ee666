// Three-state description around the mapping design

// synth turns the 1'bz assignment into a plain connection and loses the enable. The only sign is a
// read_verilog warning, which must fail the run.
module tbuf_top (
  input  a,
  input  b,
  input  c,
  input  d,
  input  e,
  input  enable,
  input  enable_n,
  input  start_e,
  input  quiet,
  output nand3_y,
  output nor4_y,
  output a2111oi_y,
  output inv_y,
  output nand2_y,
  output buf_x,
  output einvp_z,
  output ebufn2_z,
  output ebufn8_z,
  output bus_y,
  output tap_e,
  output tbuf_z
);

  ugli_map core (
    .a(a), .b(b), .c(c), .d(d), .e(e), .enable(enable), .enable_n(enable_n), .start_e(start_e), .quiet(quiet),
    .nand3_y(nand3_y), .nor4_y(nor4_y), .a2111oi_y(a2111oi_y), .inv_y(inv_y), .nand2_y(nand2_y),
    .buf_x(buf_x), .einvp_z(einvp_z), .ebufn2_z(ebufn2_z), .ebufn8_z(ebufn8_z), .bus_y(bus_y), .tap_e(tap_e)
  );

  assign tbuf_z = enable ? a : 1'bz;

endmodule
