// Real-number model of the segmented DAC
`timescale 1ps / 1fs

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

// The 67 cells steer their measured currents between two output nodes, each loaded by the bench's
// RC, the array's own admittance and the on-state admittance of the cells it receives, so the pole
// and the output conductance move with the code. A switching cell moves its current a measured
// delay after the clock edge and leaves a measured charge by its weight and direction. The move is a
// linear ramp centred on that delay, as long as the flip's measured 10 to 90 % time over 0.8, and the
// charge flows as a constant current over the same ramp: an instant step and an instant charge would
// put the output's edges between the 32 samples a period and make the spectrum hang on where they
// fall (runs/convergence.md, the model's edges). A zero edge time keeps the instant move. The cell's
// output admittance moves at the ramp's start. In static use the model writes the settled
// differential current of every code for each of many drawn arrays.
module dac_model;

    localparam int CELLS = 67;
    localparam int UNARY = 63;
    localparam int CODES = 1024;
    localparam int WEIGHTS = 5;
    localparam int MAX_CODES = 8192;

    // block parameters, SI units
    real period;
    real data_delay;
    real load_conductance, load_capacitance;
    real array_conductance, array_capacitance;
    real cell_conductance, cell_capacitance;
    real current [CELLS];
    real delay_up [WEIGHTS], delay_down [WEIGHTS];
    real charge_up [WEIGHTS], charge_down [WEIGHTS];
    real data_charge_up [WEIGHTS], data_charge_down [WEIGHTS];
    real edge_up [WEIGHTS], edge_down [WEIGHTS];

    // weight of each cell in LSB and its row in the flip tables (1, 2, 4, 8, 16 LSB)
    function automatic int weight_lsb(input int k);
        return k < UNARY ? 16 : 1 << (k - UNARY);
    endfunction

    function automatic int weight_row(input int k);
        return k < UNARY ? 4 : k - UNARY;
    endfunction

    // parameter file, one "name value" line each
    localparam int PARAMETERS = CELLS + 8 * WEIGHTS + 8;

    task automatic read_parameters(input string path);
        int file, found, index, slot;
        string name;
        real value;
        bit seen [PARAMETERS];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no parameter file %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", name, value);
            if (found == -1) break;
            if (found != 2) $fatal(1, "%s: unreadable line near '%s'", path, name);
            slot = -1;
            if ($sscanf(name, "current_%d", index) == 1 && index >= 0 && index < CELLS) begin
                current[index] = value;
                slot = index;
            end else if ($sscanf(name, "delay_up_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                delay_up[index] = value;
                slot = CELLS + index;
            end else if ($sscanf(name, "delay_down_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                delay_down[index] = value;
                slot = CELLS + WEIGHTS + index;
            end else if ($sscanf(name, "charge_up_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                charge_up[index] = value;
                slot = CELLS + 2 * WEIGHTS + index;
            end else if ($sscanf(name, "charge_down_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                charge_down[index] = value;
                slot = CELLS + 3 * WEIGHTS + index;
            end else if ($sscanf(name, "data_charge_up_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                data_charge_up[index] = value;
                slot = CELLS + 4 * WEIGHTS + index;
            end else if ($sscanf(name, "data_charge_down_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                data_charge_down[index] = value;
                slot = CELLS + 5 * WEIGHTS + index;
            end else if ($sscanf(name, "edge_up_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                edge_up[index] = value;
                slot = CELLS + 6 * WEIGHTS + index;
            end else if ($sscanf(name, "edge_down_%d", index) == 1 && index >= 0 && index < WEIGHTS) begin
                edge_down[index] = value;
                slot = CELLS + 7 * WEIGHTS + index;
            end else begin
                index = CELLS + 8 * WEIGHTS;
                if (name == "period") begin period = value; slot = index; end
                else if (name == "data_delay") begin data_delay = value; slot = index + 1; end
                else if (name == "load_conductance") begin load_conductance = value; slot = index + 2; end
                else if (name == "load_capacitance") begin load_capacitance = value; slot = index + 3; end
                else if (name == "array_conductance") begin array_conductance = value; slot = index + 4; end
                else if (name == "array_capacitance") begin array_capacitance = value; slot = index + 5; end
                else if (name == "cell_conductance") begin cell_conductance = value; slot = index + 6; end
                else if (name == "cell_capacitance") begin cell_capacitance = value; slot = index + 7; end
                else $fatal(1, "%s: unknown parameter %s", path, name);
            end
            if (seen[slot]) $fatal(1, "%s: %s given twice", path, name);
            seen[slot] = 1;
        end
        $fclose(file);
        for (int p = 0; p < PARAMETERS; p++)
            if (!seen[p]) $fatal(1, "%s: parameter %0d of %0d is missing", path, p, PARAMETERS);
        if (period <= 0 || load_conductance <= 0)
            $fatal(1, "%s: the period and the load conductance must be positive", path);
        for (int w = 0; w < WEIGHTS; w++)
            if (edge_up[w] < 0 || edge_down[w] < 0) $fatal(1, "%s: an edge time is negative", path);
    endtask

    // output nodes
    // Between events each side's current is constant or a linear ramp, so each side relaxes exactly:
    // towards I/G with C/G, lagging a ramp of slope S by S C / G^2.
    real v_p, v_n;
    real current_p, current_n;
    real slope_p, slope_n;
    real conductance_p, conductance_n;
    real capacitance_p, capacitance_n;
    real settled_at;

    function automatic real relax(input real v, input real i, input real s, input real g, input real c,
                                  input real span);
        real lag;
        if (c <= 0) return (i + s * span) / g;
        lag = s * c / g / g;
        return (i + s * span) / g - lag + (v - i / g + lag) * $exp(-span * g / c);
    endfunction

    task automatic advance;
        real span;
        span = $realtime * 1e-12 - settled_at;
        v_p = relax(v_p, current_p, slope_p, conductance_p, capacitance_p, span);
        v_n = relax(v_n, current_n, slope_n, conductance_n, capacitance_n, span);
        current_p = current_p + slope_p * span;
        current_n = current_n + slope_n * span;
        settled_at = $realtime * 1e-12;
    endtask

    // differential charge, half on each side
    task automatic inject(input real charge);
        if (charge == 0) return;
        if (capacitance_p <= 0 || capacitance_n <= 0) $fatal(1, "a switching charge needs an output capacitance");
        v_p = v_p + charge / 2 / capacitance_p;
        v_n = v_n - charge / 2 / capacitance_n;
    endtask

    // cell k's ramp to IOUTP (up) or to IOUTN over `ramp` seconds, with its charge as a constant current;
    // begin (on = 1) at the ramp's start, end (on = 0) at its end
    task automatic ramp_current(input int k, input logic up, input real charge, input real ramp, input bit on);
        real sign;
        sign = (up ? 1.0 : -1.0) * (on ? 1.0 : -1.0);
        slope_p = slope_p + sign * current[k] / ramp;
        slope_n = slope_n - sign * current[k] / ramp;
        sign = on ? 1.0 : -1.0;
        current_p = current_p + sign * charge / 2 / ramp;
        current_n = current_n - sign * charge / 2 / ramp;
    endtask

    // cell k moves to IOUTP (up) or to IOUTN: its output admittance, and its current unless it ramps
    task automatic steer(input int k, input logic up, input bit with_current);
        real share, sign;
        share = weight_lsb(k) / 16.0;
        sign = up ? 1.0 : -1.0;
        if (with_current) begin
            current_p = current_p + sign * current[k];
            current_n = current_n - sign * current[k];
        end
        conductance_p = conductance_p + sign * share * cell_conductance;
        conductance_n = conductance_n - sign * share * cell_conductance;
        capacitance_p = capacitance_p + sign * share * cell_capacitance;
        capacitance_n = capacitance_n - sign * share * cell_capacitance;
    endtask

    // codes and clock
    // The code moves at the falling edge, so both decoders are settled when the rising edge comes.
    logic [9:0] codes [MAX_CODES];
    int code_count;
    int position;
    logic clk;
    logic [9:0] code, next_code;
    logic [62:0] unary, next_unary;
    logic [3:0] binary, next_binary;
    logic [CELLS-1:0] target, next_target, on;

    dac_model_decoder decode_now (.code(code), .unary(unary), .binary(binary));
    dac_model_decoder decode_next (.code(next_code), .unary(next_unary), .binary(next_binary));

    assign target = {binary, unary};
    assign next_target = {next_binary, next_unary};

    // switching cells
    genvar k;
    generate
        for (k = 0; k < CELLS; k = k + 1) begin : switching_cell
            logic up, data_up;
            real wait_for, ramp, charge;

            always @(posedge clk) begin
                if (target[k] !== on[k]) begin
                    up = target[k];
                    on[k] = up;
                    wait_for = up ? delay_up[weight_row(k)] : delay_down[weight_row(k)];
                    // whole femtoseconds, so the ramp lasts exactly as long as its slope assumes
                    ramp = (up ? edge_up[weight_row(k)] : edge_down[weight_row(k)]) / 0.8;
                    ramp = $floor(ramp * 1e15 + 0.5) / 1e15;
                    // down charges are stored as a cell moving to IOUTP sees them
                    charge = up ? charge_up[weight_row(k)] : -charge_down[weight_row(k)];
                    if (ramp <= 0) begin
                        #(wait_for * 1e12);
                        advance();
                        steer(k, up, 1);
                        inject(charge);
                    end else begin
                        if (ramp / 2 >= wait_for) $fatal(1, "cell %0d: its ramp starts before the clock edge", k);
                        if (wait_for + ramp / 2 >= period)
                            $fatal(1, "cell %0d: its ramp ends after the next clock edge", k);
                        #((wait_for - ramp / 2) * 1e12);
                        advance();
                        steer(k, up, 0);
                        ramp_current(k, up, charge, ramp, 1);
                        #(ramp * 1e12);
                        advance();
                        ramp_current(k, up, charge, ramp, 0);
                    end
                end
            end

            // register master taking the next code
            always @(posedge clk) begin
                if (next_target[k] !== target[k]) begin
                    data_up = next_target[k];
                    #(data_delay * 1e12);
                    advance();
                    inject(data_up ? data_charge_up[weight_row(k)] : -data_charge_down[weight_row(k)]);
                end
            end
        end
    endgenerate

    // static transfer of many arrays, written in aA as integers because Icarus formats them faster
    localparam real ATTOAMPERES = 1e18;

    task automatic static_levels(input string draws_path, input string levels_path);
        int draws, levels, found, thermometer [CODES], binary_bits [CODES];
        real cells [CELLS];
        real prefix [UNARY + 1];
        real binary_sum [16];

        // the decoder's unary cells must be a thermometer, so each code's level is a prefix sum
        for (int c = 0; c < CODES; c++) begin
            code = c;
            #1;
            thermometer[c] = 0;
            binary_bits[c] = binary;
            for (int u = 0; u < UNARY; u++) thermometer[c] += unary[u];
            for (int u = 0; u < UNARY; u++)
                if (unary[u] !== (u < thermometer[c])) $fatal(1, "code %0d: unary cells are not a thermometer", c);
        end

        draws = $fopen(draws_path, "r");
        if (draws == 0) $fatal(1, "no draws file %s", draws_path);
        levels = $fopen(levels_path, "w");
        while (!$feof(draws)) begin
            for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
                found = $fscanf(draws, "%f", cells[cell_index]);
                if (found != 1) begin
                    if (cell_index == 0 && found <= 0) break;
                    $fatal(1, "%s: a draw holds %0d cell currents, not %0d", draws_path, cell_index, CELLS);
                end
            end
            if (found != 1) break;
            prefix[0] = 0;
            for (int u = 0; u < UNARY; u++) prefix[u + 1] = prefix[u] + cells[u];
            for (int low = 0; low < 16; low++) begin
                binary_sum[low] = 0;
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if (low[bit_index]) binary_sum[low] += cells[UNARY + bit_index];
            end
            for (int c = 0; c < CODES; c++)
                $fwrite(levels, "%0d%s", longint'(ATTOAMPERES * (prefix[thermometer[c]] + binary_sum[binary_bits[c]])),
                        c == CODES - 1 ? "\n" : " ");
        end
        $fclose(draws);
        $fclose(levels);
    endtask

    // +parameters= always; +draws= and +levels= for static use, else +codes=, +samples=, +skip=,
    // +periods= and +points=, which record v_diff from the edge that takes code number skip
    string parameters_path, codes_path, samples_path, draws_path, levels_path;
    int skip, periods, points;

    initial begin
        clk = 0;
        code = 0;
        next_code = 0;
        on = '0;
        if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "+parameters= is missing");
        read_parameters(parameters_path);

        if ($value$plusargs("draws=%s", draws_path)) begin
            if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "+levels= is missing");
            static_levels(draws_path, levels_path);
            $finish;
        end

        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "+codes= is missing");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "+samples= is missing");
        if (!$value$plusargs("skip=%d", skip)) $fatal(1, "+skip= is missing");
        if (!$value$plusargs("periods=%d", periods)) $fatal(1, "+periods= is missing");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "+points= is missing");
        read_codes(codes_path);
        if (skip + periods > code_count) $fatal(1, "%0d codes, not enough for %0d + %0d periods", code_count, skip, periods);

        // every cell on IOUTN and the outputs settled
        current_p = 0;
        current_n = 0;
        for (int c = 0; c < CELLS; c++) current_n += current[c];
        conductance_p = load_conductance + array_conductance;
        conductance_n = conductance_p + (1023 / 16.0) * cell_conductance;
        capacitance_p = load_capacitance + array_capacitance;
        capacitance_n = capacitance_p + (1023 / 16.0) * cell_capacitance;
        slope_p = 0;
        slope_n = 0;
        v_p = 0;
        v_n = current_n / conductance_n;
        settled_at = 0;

        fork
            run_clock();
            record();
        join_any
        $finish;
    end

    task automatic read_codes(input string path);
        int file, found, value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no code file %s", path);
        code_count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%d\n", value);
            if (found == -1) break;
            if (found != 1 || value < 0 || value >= CODES) $fatal(1, "%s: code %0d is not a 10-bit code", path, code_count);
            if (code_count == MAX_CODES) $fatal(1, "%s: more than %0d codes", path, MAX_CODES);
            codes[code_count] = value;
            code_count++;
        end
        $fclose(file);
    endtask

    // code n is taken at the rising edge at (n + 1) periods
    task automatic run_clock;
        for (position = 0; position < code_count; position++) begin
            #(period * 1e12 / 2);
            code = codes[position];
            next_code = position + 1 < code_count ? codes[position + 1] : codes[position];
            clk = 0;
            #(period * 1e12 / 2);
            clk = 1;
        end
        #(period * 1e12);
    endtask

    task automatic record;
        int file;
        file = $fopen(samples_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", samples_path);
        #((skip + 1) * period * 1e12);
        repeat (periods * points) begin
            advance();
            $fwrite(file, "%.9e\n", v_p - v_n);
            #(period * 1e12 / points);
        end
        $fclose(file);
    endtask

endmodule
