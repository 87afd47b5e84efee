// A mapped netlist with a statement that the reader does not know
module garbled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u1 (
    .A(a),
    .Y(y)
  );
  always @(a) y = a;
endmodule
