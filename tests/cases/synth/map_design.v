// UGLI mapping design

module ugli_map (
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
  output tap_e
);

  wire chain_a1_y, chain_a2_y, chain_a3_y;
  wire chain_b1_y, chain_b2_y, chain_b3_y, chain_b4_y;
  wire chain_c1_y, chain_c2_z, chain_c3_y, chain_c4_z;
  wire chain_d1_x, chain_d2_z, chain_d3_y;
  wire bus_1_y, bus_2_x, bus_z;
  (* keep, ugli_bus = "bus_z" *) wire bus_off2_z;
  (* keep, ugli_bus = "bus_z" *) wire bus_off8_z;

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


  // Timed paths
  // The chains of tests/cases/paths/paths.toml are instantiated by name, so their instances stay fixed
  // whatever abc does with the rest. Every side input of a chain is a primary input.
  sky130_fd_sc_hd__inv_1 chain_a1 (.A(start_a), .Y(chain_a1_y));
  sky130_fd_sc_hd__nand2_1 chain_a2 (.A(chain_a1_y), .B(b), .Y(chain_a2_y));
  sky130_fd_sc_hd__nor4_1 chain_a3 (.A(c), .B(d), .C(e), .D(chain_a2_y), .Y(chain_a3_y));
  sky130_fd_sc_hd__a2111oi_0 chain_a4 (.A1(b), .A2(c), .B1(d), .C1(e), .D1(chain_a3_y), .Y(chain_a_y));

  sky130_fd_sc_hd__nand3_1 chain_b1 (.A(a), .B(b), .C(start_b), .Y(chain_b1_y));
  sky130_fd_sc_hd__buf_1 chain_b2 (.A(chain_b1_y), .X(chain_b2_y));
  sky130_fd_sc_hd__nor4_1 chain_b3 (.A(chain_b2_y), .B(c), .C(d), .D(e), .Y(chain_b3_y));
  sky130_fd_sc_hd__inv_1 chain_b4 (.A(chain_b3_y), .Y(chain_b4_y));
  sky130_fd_sc_hd__nand2_1 chain_b5 (.A(a), .B(chain_b4_y), .Y(chain_b_y));

  sky130_fd_sc_hd__inv_1 chain_c1 (.A(start_c), .Y(chain_c1_y));
  sky130_fd_sc_hd__einvp_1 chain_c2 (.A(chain_c1_y), .TE(enable), .Z(chain_c2_z));
  sky130_fd_sc_hd__nand2_1 chain_c3 (.A(chain_c2_z), .B(a), .Y(chain_c3_y));
  sky130_fd_sc_hd__ebufn_2 chain_c4 (.A(chain_c3_y), .TE_B(enable_n), .Z(chain_c4_z));
  sky130_fd_sc_hd__inv_1 chain_c5 (.A(chain_c4_z), .Y(chain_c_y));

  sky130_fd_sc_hd__buf_1 chain_d1 (.A(start_d), .X(chain_d1_x));
  sky130_fd_sc_hd__ebufn_8 chain_d2 (.A(chain_d1_x), .TE_B(enable_n), .Z(chain_d2_z));
  sky130_fd_sc_hd__nand3_1 chain_d3 (.A(a), .B(chain_d2_z), .C(b), .Y(chain_d3_y));
  sky130_fd_sc_hd__a2111oi_0 chain_d4 (.A1(chain_d3_y), .A2(b), .B1(c), .C1(d), .D1(e), .Y(chain_d_y));

  // A bus driven by einvp_1, on which ebufn_2 and ebufn_8 sit disabled (TE_B is the enable, held high) with
  // their data inputs on the port quiet. Yosys refuses a net with several drivers, so each disabled driver
  // drives a wire of its own that names the bus in ugli_bus, and the mapping script joins it to the bus
  // after its checks.
  sky130_fd_sc_hd__inv_1 bus_1 (.A(start_e), .Y(bus_1_y));
  sky130_fd_sc_hd__buf_1 bus_2 (.A(bus_1_y), .X(bus_2_x));
  sky130_fd_sc_hd__einvp_1 bus_3 (.A(bus_2_x), .TE(enable), .Z(bus_z));
  sky130_fd_sc_hd__ebufn_2 bus_off2 (.A(quiet), .TE_B(enable), .Z(bus_off2_z));
  sky130_fd_sc_hd__ebufn_8 bus_off8 (.A(quiet), .TE_B(enable), .Z(bus_off8_z));
  sky130_fd_sc_hd__inv_1 bus_4 (.A(bus_z), .Y(bus_y));

  // Fanout of the chains
  // Every chain net, the last included, also drives logic that abc maps, so each stage sees a real load.
  assign tap_a = ~((chain_a1_y & chain_a2_y) | (chain_a3_y & chain_a_y));
  assign tap_b = ~((chain_b1_y | chain_b2_y) & (chain_b3_y | chain_b4_y) & chain_b_y);
  assign tap_c = ~((chain_c1_y & chain_c2_z) | (chain_c3_y & chain_c4_z & chain_c_y));
  assign tap_d = ~(chain_d1_x & chain_d2_z & chain_d3_y) ^ chain_d_y;
  assign tap_e = ~((bus_1_y & bus_2_x) | (bus_z & bus_y));

endmodule
