// The boundary with a register, which no cell of the libraries holds
module iso_boundary (
    input clk,
    input sleep,
    input data_in,
    output reg data
);
    always @(posedge clk)
        data <= data_in & ~sleep;
endmodule
