// ----------------------------------------------------------------------------
// replay_tb.sv  Model driven by a transistor record's decisions
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module replay_tb;

    localparam real PERIOD  = 15.625;       // ns, 64 MHz
    localparam int  CUTS    = 4;            // input updates a period
    localparam real PI      = 3.141592653589793;
    localparam real FIRST   = 0.001;        // ns, first rising edge

    logic       clk = 0;
    real        vin = 0;
    logic [5:0] trim = 6'd32;
    logic       dout;

    alfdelta_model dut (.clk(clk), .vin(vin), .trim(trim), .dout(dout));

    int  cycles, tone_record, tone_bin, states_file, every, restarts_file;
    real amplitude, level, frequency, origin, x1_start, x2_start, s_start;
    string states_path, restarts_path;

    // Model time FIRST + LATENCY is the record's time origin, where the
    // model first samples x2.
    function automatic real record_time(input real t);
        return t - FIRST - dut.LATENCY + origin;
    endfunction

    // ------------------------------------------------------------------------
    // Input, as the record's sources
    // ------------------------------------------------------------------------

    initial begin
        tone_record = 1; tone_bin = 0; amplitude = 0; level = 0; origin = 0;
        void'($value$plusargs("tone_record=%d", tone_record));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", level));
        void'($value$plusargs("origin=%f", origin));
        frequency = tone_bin / (tone_record * PERIOD);
        forever begin
            vin = level + amplitude * $sin(2.0 * PI * frequency * record_time($realtime + PERIOD / CUTS / 2.0));
            #(PERIOD / CUTS);
        end
    end

    // ------------------------------------------------------------------------
    // Start, clock and states at each sampling edge
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "replay_tb: no +cycles=N");
        if (!$value$plusargs("x1=%f", x1_start) || !$value$plusargs("x2=%f", x2_start)
            || !$value$plusargs("s=%f", s_start))
            $fatal(1, "replay_tb: no starting state (+x1, +x2, +s)");
        if (!$value$plusargs("states=%s", states_path)) $fatal(1, "replay_tb: no +states=FILE");
        states_file = $fopen(states_path, "w");
        if (states_file == 0) $fatal(1, "replay_tb: cannot write %s", states_path);

        // With +restarts=FILE the model is set again to the record's states
        // after every +every samples, one line 'x1 x2 vs vc s' for each.
        every = 0;
        restarts_file = 0;
        if ($value$plusargs("restarts=%s", restarts_path)) begin
            if (!$value$plusargs("every=%d", every) || every < 1) $fatal(1, "replay_tb: +restarts needs +every=N");
            restarts_file = $fopen(restarts_path, "r");
            if (restarts_file == 0) $fatal(1, "replay_tb: cannot read %s", restarts_path);
        end

        #(FIRST);
        dut.start(x1_start, x2_start, s_start, vin);
        for (int m = 0; m <= cycles; m++) begin
            clk = 1;
            #(PERIOD / 2) clk = 0;
            #(PERIOD / 2);
        end
        $fclose(states_file);
        $finish;
    end

    int sample = 0;

    always @(posedge clk) begin
        real x1_at, x2_at, vs_at, vc_at, s_at;
        #(dut.LATENCY + 0.001);
        dut.advance($realtime);
        $fdisplay(states_file, "%.6f %.6e %.6e", record_time($realtime - 0.001), dut.x1_out, dut.x2);
        if (restarts_file != 0 && sample % every == 0) begin
            if ($fscanf(restarts_file, "%f %f %f %f %f", x1_at, x2_at, vs_at, vc_at, s_at) != 5)
                $fatal(1, "replay_tb: the restarts end at sample %0d", sample);
            dut.restart(x1_at, x2_at, vs_at, vc_at, s_at);
        end
        sample++;
    end

endmodule
