// Datapath against the model's decoder: reset, then every code from below, from above and from its complement
`timescale 1ps / 1ps

module logic_tb;

    localparam int PERIOD = 2000;
    localparam logic [9:0] RESET_CODE = 10'd512;
    localparam int CODES = 1024;
    localparam int SWEEP = 4 * CODES;
    localparam int REPORTED = 20;

    logic        clk;
    logic        rst_n;
    logic [9:0]  d;
    logic [62:0] t;
    logic [3:0]  b;

    logic [9:0]  expected_code;
    logic [62:0] expected_unary;
    logic [3:0]  expected_binary;

    logic [9:0]  sweep [0:SWEEP-1];
    int          failures;
    int          checks;

    dac_datapath dut (.*);

    dac_model_decoder model (.code(expected_code), .unary(expected_unary), .binary(expected_binary));

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // outputs against the model's decoding of one code
    task automatic expect_code(input logic [9:0] code, input string step);
        expected_code = code;
        #1;
        checks++;
        // A reduction XOR is x when any bit is x or z. Icarus's $isunknown misreads a concatenation.
        if ((^{t, b}) === 1'bx)
            fail($sformatf("%s: unknown output t=%h b=%b", step, t, b));
        else if (t !== expected_unary || b !== expected_binary)
            fail($sformatf("%s: code %0d gives t=%h b=%b, the model t=%h b=%b",
                           step, code, t, b, expected_unary, expected_binary));
    endtask

    // Inputs change on the falling edge, half a period away from the sampling edge.
    task automatic next_falling_edge();
        @(negedge clk);
        #100;
    endtask

    // Sweep order: a rising ramp reaches each code from the one below, a falling ramp from the one above,
    // and the pairs reach each code from its complement, so every bit changes at once (511 to 512 among them).
    initial begin
        for (int code = 0; code < CODES; code++) begin
            sweep[code] = code;
            sweep[2 * CODES - 1 - code] = code;
            sweep[2 * CODES + 2 * code] = ~code[9:0];
            sweep[2 * CODES + 2 * code + 1] = code;
        end
    end

    initial begin
        int start;

        failures = 0;
        checks = 0;
        expected_code = RESET_CODE;

        // reset asserted before the first clock edge, with D unknown
        d = 'x;
        rst_n = 1'bx;
        #300 rst_n = 1'b0;
        #200 expect_code(RESET_CODE, "reset before any clock edge");
        repeat (4) begin
            next_falling_edge();
            expect_code(RESET_CODE, "reset held with the clock running");
        end

        // Release: the two-flop synchroniser keeps the code register in reset over two edges, so D
        // driven before them must not appear; the first code taken is the one before the third edge.
        next_falling_edge();
        rst_n = 1'b1;
        d = 10'd0;
        next_falling_edge();
        d = 10'd1023;
        expect_code(RESET_CODE, "first edge after release");
        next_falling_edge();
        expect_code(RESET_CODE, "second edge after release");

        // sweep, each code checked after the second edge that follows it
        start = checks;
        for (int index = 0; index <= SWEEP; index++) begin
            if (index < SWEEP)
                d = sweep[index];
            next_falling_edge();
            if (index == 0)
                expect_code(RESET_CODE, "third edge after release");
            else
                expect_code(sweep[index - 1], $sformatf("sweep step %0d", index - 1));
        end
        if (checks - start != SWEEP + 1)
            fail($sformatf("%0d sweep checks made, %0d expected", checks - start, SWEEP + 1));

        // reset asserted between edges must act without a clock edge
        d = 10'd1023;
        repeat (2) next_falling_edge();
        expect_code(10'd1023, "before the second reset");
        @(posedge clk);
        #500 rst_n = 1'b0;
        #100 expect_code(RESET_CODE, "reset asserted between edges");
        repeat (2) begin
            next_falling_edge();
            expect_code(RESET_CODE, "second reset held");
        end

        // and the datapath recovers after it
        rst_n = 1'b1;
        d = 10'd0;
        repeat (4) next_falling_edge();
        expect_code(10'd0, "after the second reset");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
