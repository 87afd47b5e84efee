// One inverter between two ports, as Yosys writes a mapped netlist
module one_inverter(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u1 (
    .A(a),
    .Y(y)
  );
endmodule
