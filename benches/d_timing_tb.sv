// Routed datapath with its SDF, D held only over its window at the pins and the outputs checked at the cell registers
`timescale 1ps / 1ps

module d_timing_tb;

    localparam int PERIOD = 2000;
    localparam int FIRST_EDGE = 1000;
    localparam logic [9:0] RESET_CODE = 10'd512;
    localparam int HEAD = 10;
    localparam int CODES = HEAD + 64 + 32 + 64;
    localparam int REPORTED = 20;

    // Times in ps from the plusargs. D is valid from d_start to d_end after each CLK edge and unknown
    // elsewhere; the cell registers see CK between ck_min and ck_max after CLK, and need the outputs
    // still over register_setup before and register_hold after it.
    int clkdrv, d_start, d_end, ck_min, ck_max, register_setup, register_hold;
    string sdf;

    logic        clk_pin;
    logic        clk;
    logic        rst_n;
    logic [9:0]  d;
    wire  [62:0] t;
    wire  [3:0]  b;

    logic [9:0]  codes [0:CODES-1];
    logic [9:0]  expected_code;
    logic [62:0] expected_unary;
    logic [3:0]  expected_binary;
    time         last_change;
    int          failures;
    int          checks;

    dac_datapath dut (.*);

    dac_model_decoder model (.code(expected_code), .unary(expected_unary), .binary(expected_binary));

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0t ps: %s", $time, what);
    endtask

    function automatic int plusarg(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "plusarg %s missing", name);
        return value;
    endfunction

    // codes: mid-scale while reset is released, then 511 and 512 in turn, 0 and 1023 in turn, and a fixed
    // pseudo-random run
    initial begin
        logic [9:0] lfsr;
        lfsr = 10'h2a5;
        for (int n = 0; n < CODES; n++) begin
            if (n < HEAD)
                codes[n] = RESET_CODE;
            else if (n < HEAD + 64)
                codes[n] = n % 2 ? 10'd511 : 10'd512;
            else if (n < HEAD + 96)
                codes[n] = n % 2 ? 10'd0 : 10'd1023;
            else begin
                lfsr = {lfsr[8:0], lfsr[9] ^ lfsr[6]};
                codes[n] = lfsr;
            end
        end
    end

    initial begin
        clkdrv = plusarg("clkdrv");
        d_start = plusarg("d_start");
        d_end = plusarg("d_end");
        ck_min = plusarg("ck_min");
        ck_max = plusarg("ck_max");
        register_setup = plusarg("register_setup");
        register_hold = plusarg("register_hold");
        if (!$value$plusargs("sdf=%s", sdf))
            $fatal(1, "plusarg sdf missing");
        $sdf_annotate(sdf, dut);
    end

    // CLK at the pin and CKD at the datapath's clock port
    initial begin
        clk_pin = 1'b0;
        #FIRST_EDGE;
        forever begin
            clk_pin = 1'b1;
            #(PERIOD / 2) clk_pin = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(clk_pin) clk <= #(clkdrv) clk_pin;

    initial begin
        rst_n = 1'b0;
        #(FIRST_EDGE + 2 * PERIOD + PERIOD / 2) rst_n = 1'b1;
    end

    // D over its window around each CLK edge
    initial begin
        d = 'x;
        #1;
        for (int n = 0; n < CODES; n++) begin
            #(FIRST_EDGE + n * PERIOD + d_start - $time) d = codes[n];
            #(d_end - d_start) d = 'x;
        end
    end

    always @(t or b) last_change = $time;

    // Every output at CK edge n must hold the code of CLK edge n - 2 over the register's window.
    initial begin
        failures = 0;
        checks = 0;
        last_change = 0;
        expected_code = RESET_CODE;
        for (int n = 1; n < CODES + 2; n++) begin
            #(FIRST_EDGE + n * PERIOD + ck_max + register_hold - $time);
            expected_code = n < 2 ? RESET_CODE : codes[n - 2];
            #1;
            checks++;
            if (last_change > FIRST_EDGE + n * PERIOD + ck_min - register_setup)
                fail($sformatf("edge %0d: an output moved at %0t ps, inside the register's window", n,
                               last_change));
            else if (t !== expected_unary || b !== expected_binary)
                fail($sformatf("edge %0d: code %0d gives t=%h b=%b, the model t=%h b=%b", n,
                               expected_code, t, b, expected_unary, expected_binary));
        end
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
