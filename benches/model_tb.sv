// ----------------------------------------------------------------------------
// model_tb.sv  Model converting a tone or a DC input
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_tb;

    localparam real PERIOD = 15.625;        // ns, 64 MHz
    localparam int  CUTS   = 4;             // input updates a period
    localparam real PI     = 3.141592653589793;

    logic       clk = 0;
    real        vin = 0;
    logic [5:0] trim = 6'd32;
    logic       dout;

    alfdelta_model dut (.clk(clk), .vin(vin), .trim(trim), .dout(dout));

    int  settle, record, tone_bin, code, bits_file;
    real amplitude, level, frequency;
    string bits_path;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Input
    // ------------------------------------------------------------------------

    // Each update holds the value at the middle of the interval it starts.
    initial begin
        settle = 256; record = 16384; tone_bin = 0; amplitude = 0; level = 0; code = 32;
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("record=%d", record));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", level));
        void'($value$plusargs("code=%d", code));
        trim = 6'(code);
        frequency = tone_bin / (record * PERIOD);
        forever begin
            vin = level + amplitude * $sin(2.0 * PI * frequency * ($realtime + PERIOD / CUTS / 2.0));
            #(PERIOD / CUTS);
        end
    end

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------

    // Bits are read on the rising edge, as the logic reads them.
    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "model_tb: cannot write %s", bits_path);

        repeat (settle) @(posedge clk);
        for (int n = 0; n < record; n++) begin
            @(posedge clk);
            $fdisplay(bits_file, "%0d", dout);
        end
        $fclose(bits_file);
        $finish;
    end

endmodule
