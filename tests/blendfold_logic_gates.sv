// blendfold_logic around its flattened gates

module blendfold_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_good,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    output logic [5:0]  code,
    output logic        ready
);

    // Join the gates' one-bit ports into the RTL's vectors
    blendfold_logic_gates gates (
        .clk(clk), .en(en), .bias_good(bias_good), .ready(ready),
        .\fine[0] (fine[0]), .\fine[1] (fine[1]), .\fine[2] (fine[2]), .\fine[3] (fine[3]),
        .\fine[4] (fine[4]), .\fine[5] (fine[5]), .\fine[6] (fine[6]), .\fine[7] (fine[7]),
        .\fine[8] (fine[8]), .\fine[9] (fine[9]), .\fine[10] (fine[10]), .\fine[11] (fine[11]),
        .\fine[12] (fine[12]), .\fine[13] (fine[13]), .\fine[14] (fine[14]), .\fine[15] (fine[15]),
        .\coarse[0] (coarse[0]), .\coarse[1] (coarse[1]), .\coarse[2] (coarse[2]),
        .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
        .\code[4] (code[4]), .\code[5] (code[5])
    );

endmodule
