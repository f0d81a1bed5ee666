/* Gate netlist of one short path, written in the form of synth/map.sh --netlist, of the three cells in tests/cases/check/extracted */

module ugli_small(start, hold, enable, small_y, tap_y);
  input start;
  wire start;
  input hold;
  wire hold;
  input enable;
  wire enable;
  output small_y;
  wire small_y;
  output tap_y;
  wire tap_y;
  wire small1_y;
  wire small2_y;
  wire small3_z;
  sky130_fd_sc_hd__inv_1 small1 (
    .A(start),
    .Y(small1_y)
  );
  sky130_fd_sc_hd__nor4_1 small2 (
    .A(hold),
    .B(small1_y),
    .C(hold),
    .D(hold),
    .Y(small2_y)
  );
  sky130_fd_sc_hd__einvp_1 small3 (
    .A(small2_y),
    .TE(enable),
    .Z(small3_z)
  );
  sky130_fd_sc_hd__inv_1 small4 (
    .A(small3_z),
    .Y(small_y)
  );
  sky130_fd_sc_hd__nor4_1 tap (
    .A(small1_y),
    .B(small2_y),
    .C(small3_z),
    .D(small_y),
    .Y(tap_y)
  );
endmodule
