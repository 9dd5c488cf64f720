// Input datapath of the segmented DAC.
// The code is registered on the rising edge of clk, the six MSBs are decoded into a 63-cell thermometer code
// through 7-bit row and column thermometers and a local decode per cell, and the 63 cell bits plus the four
// binary LSBs are registered again, so every cell bit leaves a flop on the same edge (the binary bits pass the
// same two stages as a matched delay). RST_N resets asynchronously and is released on a clock edge; reset holds
// mid-scale, code 512.
`timescale 1ps / 1ps

module dac_datapath (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  d,
    output logic [62:0] t,
    output logic [3:0]  b
);

    localparam logic [9:0] RESET_CODE = 10'd512;

    // reset release
    logic rst_meta_n, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // input register
    logic [9:0] code;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            code <= RESET_CODE;
        else
            code <= d;
    end

    // row and column thermometers
    logic [2:0] row, column;
    logic [7:0] row_on, column_on;

    assign row    = code[9:7];
    assign column = code[6:4];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            row_on[i]    = row > i;
            column_on[i] = column > i;
        end
    end

    // local decode; row_on[7] and column_on[7] are always 0, and cell (7,7) does not exist
    logic [62:0] cell_on;

    always_comb begin
        for (int k = 0; k < 63; k++) begin
            if (k < 8)
                cell_on[k] = row_on[k / 8] | column_on[k % 8];
            else
                cell_on[k] = row_on[k / 8] | (row_on[k / 8 - 1] & column_on[k % 8]);
        end
    end

    // output register
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            t <= {31'b0, {32{1'b1}}};
            b <= RESET_CODE[3:0];
        end else begin
            t <= cell_on;
            b <= code[3:0];
        end
    end

endmodule
