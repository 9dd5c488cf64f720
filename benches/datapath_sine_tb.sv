// Routed datapath playing the test sine, for the activity of the power report
`timescale 1ps / 1ps

module datapath_sine_tb;

    localparam int PERIOD = 2000;
    localparam int POINTS = 128;
    localparam int LEAD_IN = 10;

    // clkdrv: CLK to CKD in ps, d_delay: D after each CLK edge in ps, periods: sine periods dumped
    int clkdrv, d_delay, periods;
    string sdf, codes_file, vcd;

    logic       clk_pin;
    logic       clk;
    logic       rst_n;
    logic [9:0] d;
    wire [62:0] t;
    wire [3:0]  b;
    logic [9:0] codes [0:POINTS-1];
    logic       dumped;

    dac_datapath dut (.*);

    initial begin
        if (!$value$plusargs("clkdrv=%d", clkdrv) || !$value$plusargs("d_delay=%d", d_delay)
                || !$value$plusargs("periods=%d", periods) || !$value$plusargs("sdf=%s", sdf)
                || !$value$plusargs("codes=%s", codes_file) || !$value$plusargs("vcd=%s", vcd))
            $fatal(1, "plusargs clkdrv, d_delay, periods, sdf, codes and vcd are needed");
        $readmemh(codes_file, codes);
        $sdf_annotate(sdf, dut);
    end

    initial begin
        clk_pin = 1'b0;
        forever begin
            #(PERIOD / 2) clk_pin = 1'b1;
            #(PERIOD / 2) clk_pin = 1'b0;
        end
    end

    always @(clk_pin) clk <= #(clkdrv) clk_pin;

    // Reset, a lead-in, then whole sine periods in the dump. The power report divides by the time from the
    // dump's first to its last change, so dumped marks both ends.
    initial begin
        dumped = 1'b0;
        rst_n = 1'b0;
        d = 10'd512;
        repeat (2) @(posedge clk_pin);
        #(PERIOD / 4) rst_n = 1'b1;
        for (int n = -LEAD_IN; n < periods * POINTS; n++) begin
            @(posedge clk_pin);
            if (n == 0) begin
                $dumpfile(vcd);
                $dumpvars(0, datapath_sine_tb);
                dumped = 1'b1;
            end
            #(d_delay) d = codes[(n + POINTS) % POINTS];
        end
        @(posedge clk_pin);
        dumped = 1'b0;
        #1 $finish;
    end

endmodule
