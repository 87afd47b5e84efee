// Isolation boundary of an 8-bit bus from a switchable domain, with its clock gated and
// buffered across the boundary. The bus and the gate are mapped by Yosys; the clock
// inverters are placed by hand, tapered from drive 2 to 16, as a clock tree would be.
module iso_boundary (
    input clk,
    input sleep,
    input [7:0] data_in,
    output [7:0] data,
    output active,
    output clk_iso
);
    wire gated, clk_1, clk_2, clk_3;

    assign data = data_in & {8{~sleep}};
    assign active = |data;
    assign gated = clk & ~sleep;

    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 clk_inv_1 (.A(gated), .Y(clk_1));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 clk_inv_2 (.A(clk_1), .Y(clk_2));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_8 clk_inv_3 (.A(clk_2), .Y(clk_3));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_16 clk_inv_4 (.A(clk_3), .Y(clk_iso));
endmodule
