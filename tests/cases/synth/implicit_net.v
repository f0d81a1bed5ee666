// Implicit net, read beside map_design.v

// The net inverted is never declared, so read_verilog warns about it. synth drops this module
// because it is not below ugli_map, which leaves the warning as the only fault of the run.
module implicit_net (
  input  a,
  output y
);

  assign inverted = ~a;
  assign y = inverted;

endmodule
