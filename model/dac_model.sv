// Real-number model of the segmented DAC
`timescale 1ps / 1ps

// Decoder of the model, written from the definition of the codes rather than from the datapath's row
// and column structure: unary cell k is on when the six MSBs exceed k, and binary cell i follows bit i.
module dac_model_decoder (
    input  logic [9:0]  code,
    output logic [62:0] unary,
    output logic [3:0]  binary
);

    logic [5:0] msbs;

    assign msbs   = code[9:4];
    assign binary = code[3:0];

    genvar k;
    generate
        for (k = 0; k < 63; k = k + 1) begin : unary_cell
            assign unary[k] = msbs > k;
        end
    endgenerate

endmodule
