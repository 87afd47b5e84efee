// Yosys's NOT and ANDNOT gates onto the lpflow cells: X = A & !SLEEP is ANDNOT (A & ~B)
module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_ANDNOT_ (input A, input B, output Y);
    sky130_fd_sc_hd__lpflow_isobufsrc_1 _TECHMAP_REPLACE_ (.A(A), .SLEEP(B), .X(Y));
endmodule
