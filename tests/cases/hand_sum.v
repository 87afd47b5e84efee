// Two cells in series, as Yosys writes a mapped netlist
module hand_sum(a, s, y);
  input a;
  wire a;
  input s;
  wire s;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u1 (
    .A(a),
    .SLEEP(s),
    .X(n1)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2 (
    .A(n1),
    .Y(y)
  );
endmodule
