// A mapped netlist whose output port is joined to an inner net by an assign
module joined_nets(a, s, y, z);
  input a;
  wire a;
  input s;
  wire s;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u1 (
    .A(a),
    .SLEEP(s),
    .X(_0_)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2 (
    .A(_0_),
    .Y(z)
  );
  assign y = _0_;
endmodule
