// ----------------------------------------------------------------------------
// cal_logic_tb.sv  Calibration logic around the modulator model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module cal_logic_tb;

    // ------------------------------------------------------------------------
    // Timing, limits and margin
    // ------------------------------------------------------------------------

    localparam real   PERIOD       = 15.625;
    localparam int    MEASUREMENT  = 256 + 4096 + 1;
    localparam int    FULL_CYCLES  = 1024 + 7 * MEASUREMENT;
    localparam int    TOP_CYCLES   = 1024 + 6 * MEASUREMENT;
    localparam int    LIMIT_CYCLES = 64000;
    localparam int    SLOW_CYCLES  = 640;
    localparam int    SECOND_START = 6000;
    localparam int    RESET_AT     = 15000;
    localparam int    HOLD_CYCLES  = 256;
    localparam string OFFSET_NAME  = "offset";

    // Where the residues of two neighbouring codes differ by less than 50 uV,
    // either code is accepted. Each sum the logic compares carries the model's
    // input noise, 43 nV/rtHz through the triangular window or 4.4 uV rms, so
    // 6.2 uV on a difference, and about 1 uV from the loop states left at the
    // ends of the window. 50 uV is eight sigma, and an eighth of a step.
    localparam real   MARGIN       = 50e-6;

    // ------------------------------------------------------------------------
    // Model and logic
    // ------------------------------------------------------------------------

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       start      = 1'b0;
    logic       unknown_in = 1'b0;
    logic       force_one  = 1'b0;
    real        vin        = 0.0;
    logic       model_dout;
    logic       cal_dout;
    logic [5:0] trim;
    logic       busy;
    logic       done;

    always #(PERIOD / 2) clk = ~clk;

    assign cal_dout = unknown_in ? 1'bx : force_one ? 1'b1 : model_dout;

    alfdelta_model model (
        .clk  (clk),
        .vin  (vin),
        .trim (trim),
        .dout (model_dout)
    );

    cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .dout  (cal_dout),
        .trim  (trim),
        .busy  (busy),
        .done  (done)
    );

    // ------------------------------------------------------------------------
    // Cycle count, unknown outputs and failures
    // ------------------------------------------------------------------------

    int    cycle           = 0;
    bit    watching        = 1'b0;
    int    unknown_outputs = 0;
    int    failures        = 0;
    string kind;
    real   offset_extra    = 0.0;
    real   offset_file     = 0.0;
    real   trim_volts [0:63];

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (watching && (^{trim, busy, done}) === 1'bx)
            unknown_outputs <= unknown_outputs + 1;
    end

    function automatic void fail(string message);
        $display("cal_logic_tb: fail: %s", message);
        failures++;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Lines are "name value". A table is "name count" followed by count lines
    // "x y", and only the offset and the trim table are read here.
    task automatic read_parameters(input string path);
        int    file;
        int    rows;
        int    code;
        int    seen_offset;
        int    seen_trim;
        string line;
        string name;
        real   value;
        real   volts;

        seen_offset = 0;
        seen_trim   = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cal_logic_tb: cannot open the model parameters %s", path);

        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s %f", name, value) != 2)
                continue;
            if (name == OFFSET_NAME) begin
                offset_file = value;
                seen_offset++;
            end else if (name == "trim") begin
                rows = int'(value);
                if (rows != 64)
                    $fatal(1, "cal_logic_tb: the trim table has %0d rows, not 64", rows);
                for (int row = 0; row < rows; row++) begin
                    if (!$fgets(line, file) || $sscanf(line, "%d %f", code, volts) != 2 || code != row)
                        $fatal(1, "cal_logic_tb: trim table row %0d is not \"%0d volts\"", row, row);
                    trim_volts[row] = volts;
                end
                seen_trim++;
            end
        end
        $fclose(file);

        if (seen_offset != 1 || seen_trim != 1)
            $fatal(1, "cal_logic_tb: %s holds %0d %s lines and %0d trim tables, not one of each",
                   path, seen_offset, OFFSET_NAME, seen_trim);
    endtask

    // ------------------------------------------------------------------------
    // Reference code
    // ------------------------------------------------------------------------

    function automatic real residue(int code);
        return offset_file + offset_extra + trim_volts[code];
    endfunction

    function automatic real size(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int best_code();
        int best = 0;
        for (int code = 1; code < 64; code++)
            if (size(residue(code)) < size(residue(best)))
                best = code;
        return best;
    endfunction

    function automatic bit acceptable(int code, int best, bit exact);
        if (code == best)
            return 1'b1;
        if (exact || (code != best - 1 && code != best + 1))
            return 1'b0;
        return size(residue(code)) - size(residue(best)) < MARGIN;
    endfunction

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic check_idle(input string when, input logic [5:0] code, input logic finished);
        if (trim !== code || busy !== 1'b0 || done !== finished)
            fail($sformatf("%s: trim %0d busy %b done %b, expected trim %0d busy 0 done %b",
                           when, trim, busy, done, code, finished));
    endtask

    task automatic release_reset();
        @(negedge clk);
        check_idle("in reset", 6'd32, 1'b0);
        rst_n    = 1'b1;
        watching = 1'b1;
    endtask

    // start is raised at a falling edge, so the next rising edge acts on it,
    // and the cycle count at the falling edge after that names that edge
    task automatic pulse_start(output int start_cycle);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start       = 1'b0;
        start_cycle = cycle;
    endtask

    task automatic wait_done(input int start_cycle, output int finish_cycle);
        bit reported = 1'b0;

        finish_cycle = -1;
        while (cycle - start_cycle < LIMIT_CYCLES) begin
            if (done === 1'b1) begin
                finish_cycle = cycle;
                break;
            end
            if (busy !== 1'b1 && !reported) begin
                fail($sformatf("busy is %b at cycle %0d of the search", busy, cycle - start_cycle));
                reported = 1'b1;
            end
            @(negedge clk);
        end

        if (finish_cycle < 0)
            fail($sformatf("done did not rise within %0d cycles (1 ms)", LIMIT_CYCLES));
        else if (busy !== 1'b0)
            fail($sformatf("busy is %b with done", busy));
    endtask

    task automatic check_result(input int start_cycle, input int finish_cycle, input bit at_end,
                                output int code, output int best);
        int         took;
        logic [5:0] final_code;

        best = best_code();
        code = -1;
        if (finish_cycle < 0)
            return;

        final_code = trim;
        code       = int'(final_code);
        took       = finish_cycle - start_cycle;

        if (at_end && best != 0 && best != 63)
            fail($sformatf("the offset lies inside the trim range (reference code %0d)", best));
        if ((^final_code) === 1'bx || !acceptable(code, best, at_end))
            fail($sformatf("code %0d, residue %.4f mV, against code %0d, residue %.4f mV",
                           code, residue(code) * 1e3, best, residue(best) * 1e3));
        if (took != FULL_CYCLES && !(took == TOP_CYCLES && code == 63))
            fail($sformatf("start to done took %0d cycles, not %0d", took, FULL_CYCLES));

        repeat (HOLD_CYCLES) @(negedge clk);
        check_idle("after done", final_code, 1'b1);
    endtask

    task automatic calibrate(input bit at_end, output int code, output int best, output int took);
        int start_cycle;
        int finish_cycle;

        pulse_start(start_cycle);
        wait_done(start_cycle, finish_cycle);
        check_result(start_cycle, finish_cycle, at_end, code, best);
        took = finish_cycle < 0 ? -1 : finish_cycle - start_cycle;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        string path;
        int    code;
        int    best;
        int    took;
        int    start_cycle;
        int    finish_cycle;

        if (!$value$plusargs("case=%s", kind))
            $fatal(1, "cal_logic_tb: no +case");
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "cal_logic_tb: no +model");
        if ($value$plusargs("offset=%f", offset_extra) == 0)
            offset_extra = 0.0;
        read_parameters(path);

        if (kind == "unknown") begin
            start      = 1'bx;
            unknown_in = 1'b1;
        end
        repeat (8) @(posedge clk);
        release_reset();

        // Icarus compares a string badly in a case statement, so the cases
        // are chosen by if.
        if (kind == "plain" || kind == "end") begin
            calibrate(kind == "end", code, best, took);

        // the second start comes while busy and must change nothing
        end else if (kind == "twice") begin
            fork
                begin
                    repeat (SECOND_START) @(negedge clk);
                    start = 1'b1;
                    @(negedge clk);
                    start = 1'b0;
                end
            join_none
            calibrate(1'b0, code, best, took);

        // dout held at 1 over the first 640 cycles after start
        end else if (kind == "slow") begin
            fork
                begin
                    @(negedge clk);
                    force_one = 1'b1;
                    repeat (SLOW_CYCLES) @(negedge clk);
                    force_one = 1'b0;
                end
            join_none
            calibrate(1'b0, code, best, took);

        // reset mid-search, between edges, then a full calibration
        end else if (kind == "reset") begin
            pulse_start(start_cycle);
            while (cycle - start_cycle < RESET_AT)
                @(negedge clk);
            @(posedge clk);
            #(PERIOD / 4);
            rst_n = 1'b0;
            #(PERIOD / 8);
            check_idle("as reset falls", 6'd32, 1'b0);
            repeat (8) @(posedge clk);
            release_reset();
            repeat (HOLD_CYCLES) @(negedge clk);
            check_idle("after reset", 6'd32, 1'b0);
            calibrate(1'b0, code, best, took);

        // reset released with start and dout unknown
        end else if (kind == "unknown") begin
            repeat (HOLD_CYCLES) @(negedge clk);
            check_idle("with unknown inputs", 6'd32, 1'b0);
            start      = 1'b0;
            unknown_in = 1'b0;
            repeat (HOLD_CYCLES) @(negedge clk);
            calibrate(1'b0, code, best, took);

        end else begin
            $fatal(1, "cal_logic_tb: unknown case %s", kind);
        end

        if (kind != "unknown" && unknown_outputs != 0)
            fail($sformatf("%0d output samples were unknown", unknown_outputs));

        $display("cal_logic_tb: result case=%s offset_mv=%.4f code=%0d reference=%0d cycles=%0d failed=%0d unknown_outputs=%0d",
                 kind, (offset_file + offset_extra) * 1e3, code, best, took, failures != 0, unknown_outputs);
        $finish(0);
    end

endmodule
