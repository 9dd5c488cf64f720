// d_cosim top of the whole-DAC benches: a baseband source playing a code pattern into the datapath.
// The Icarus bridge of ngspice hangs on ports wider than 32 bits, so t leaves in two halves.
`timescale 1ps / 1ps

module dac_cosim (
    input  logic        clk,
    output logic [30:0] t_high,
    output logic [31:0] t_low,
    output logic [3:0]  b
);

    localparam int DEPTH = 4096;

    logic [9:0] codes [0:DEPTH-1];
    logic [9:0] d;
    logic       rst_n;
    int         index;

    initial begin
        $readmemh(`CODE_FILE, codes);
        index = 0;
        rst_n = 1'b0;
        d = 10'd512;
    end

    // baseband source, launching on the same edge as the datapath; the last word is held
    always @(posedge clk) begin
        d <= codes[index < DEPTH ? index : DEPTH - 1];
        rst_n <= index >= 1;
        index <= index + 1;
    end

    dac_datapath datapath (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (d),
        .t     ({t_high, t_low}),
        .b     (b)
    );

endmodule
