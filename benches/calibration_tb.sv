// ----------------------------------------------------------------------------
// calibration_tb.sv  Start-up calibration of one modulator sample
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module calibration_tb;

    localparam real PERIOD  = 15.625;       // ns, 64 MHz
    localparam real TIMEOUT = 2e6;          // ns after reset

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       dout, busy, done;
    logic [5:0] trim;
    real        released;
    real        shorted = 0.0;

    // The sense input is shorted while the power stage is off.
    alfdelta_model modulator (.clk(clk), .vin(shorted), .trim(trim), .dout(dout));
    cal            logic_under_test (.clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
                                     .trim(trim), .busy(busy), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    // Start follows reset by one cycle, the case the 1024-cycle wait serves.
    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1;
        released = $realtime;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        fork
            begin
                wait (done === 1'b1);
                $display("cal_code = %0d", trim);
                $display("cal_time_ns = %.3f", $realtime - released);
            end
            begin
                #(TIMEOUT);
                $display("cal_timeout = 1");
            end
        join_any
        $finish;
    end

endmodule
