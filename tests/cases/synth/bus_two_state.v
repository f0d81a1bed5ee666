// A bus wire driven by a two-state cell around the mapping design

// The mapping script joins only a three-state cell's Z to a bus, so this design must fail the run.
module bus_top (
  input  a,
  input  b,
  input  c,
  input  d,
  input  e,
  input  enable,
  input  enable_n,
  input  start_a,
  input  start_b,
  input  start_c,
  input  start_d,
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
  output chain_a_y,
  output chain_b_y,
  output chain_c_y,
  output chain_d_y,
  output bus_y,
  output tap_a,
  output tap_b,
  output tap_c,
  output tap_d,
  output tap_e,
  output shared_y
);

  wire shared;
  (* keep, ugli_bus = "shared" *) wire inverted;

  ugli_map core (
    .a(a), .b(b), .c(c), .d(d), .e(e), .enable(enable), .enable_n(enable_n), .start_a(start_a),
    .start_b(start_b), .start_c(start_c), .start_d(start_d), .start_e(start_e), .quiet(quiet),
    .nand3_y(nand3_y), .nor4_y(nor4_y), .a2111oi_y(a2111oi_y), .inv_y(inv_y), .nand2_y(nand2_y), .buf_x(buf_x),
    .einvp_z(einvp_z), .ebufn2_z(ebufn2_z), .ebufn8_z(ebufn8_z), .chain_a_y(chain_a_y), .chain_b_y(chain_b_y),
    .chain_c_y(chain_c_y), .chain_d_y(chain_d_y), .bus_y(bus_y), .tap_a(tap_a), .tap_b(tap_b), .tap_c(tap_c),
    .tap_d(tap_d), .tap_e(tap_e)
  );
  sky130_fd_sc_hd__einvp_1 driver (.A(a), .TE(enable), .Z(shared));
  sky130_fd_sc_hd__inv_1 other (.A(b), .Y(inverted));
  sky130_fd_sc_hd__inv_1 reader (.A(shared), .Y(shared_y));

endmodule
