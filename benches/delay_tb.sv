// ----------------------------------------------------------------------------
// delay_tb.sv  Model's sampling edge to DAC midpoint against x2
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module delay_tb;

    localparam real PERIOD = 15.625;        // ns, 64 MHz
    localparam real BACK   = 0.1;           // V past the trip point on the other side

    logic       clk = 0;
    real        vin = 0;
    logic [5:0] trim = 6'd32;
    logic       dout;

    alfdelta_model dut (.clk(clk), .vin(vin), .trim(trim), .dout(dout));

    int  points_file, delays_file, count;
    real step, midpoint;
    string points_path, delays_path;

    // x2 is set between edges and held there: with the loop's currents
    // taken out, only the quantizer and the DAC timing act.
    task automatic hold_x2(input real value);
        dut.advance($realtime);
        for (int k = 0; k < dut.gm_points; k++) dut.gm_table_y[k] = 0.0;
        dut.i1 = 0.0;
        dut.i2 = 0.0;
        dut.g_out = 0.0;
        dut.x2 = value;
        dut.vc = value / 2.0;
    endtask

    // One period: x2 set a quarter period before the rising edge, then the
    // edge and the falling edge that starts the DAC
    task automatic period_at(input real value);
        #(PERIOD / 4) hold_x2(value);
        #(PERIOD / 4) clk = 1;
        #(PERIOD / 2) clk = 0;
    endtask

    initial begin
        if (!$value$plusargs("points=%s", points_path)) $fatal(1, "delay_tb: no +points=FILE");
        if (!$value$plusargs("delays=%s", delays_path)) $fatal(1, "delay_tb: no +delays=FILE");
        points_file = $fopen(points_path, "r");
        if (points_file == 0) $fatal(1, "delay_tb: cannot read %s", points_path);
        delays_file = $fopen(delays_path, "w");
        if (delays_file == 0) $fatal(1, "delay_tb: cannot write %s", delays_path);

        // Each input flips the decision from BACK past the trip point on the
        // other side, as the transistor testbench does.
        #(PERIOD / 2);
        count = 0;
        while ($fscanf(points_file, "%f", step) == 1) begin
            period_at(dut.q_trip - (step > 0 ? BACK : -BACK));
            period_at(dut.q_trip - (step > 0 ? BACK : -BACK));
            period_at(dut.q_trip + step);
            #(PERIOD / 2);
            midpoint = (dut.ramp_start + dut.ramp_end) / 2.0;
            if ((dut.s_to > 0) != (step > 0) || midpoint < $realtime - PERIOD)
                $fatal(1, "delay_tb: the DAC did not follow the input %g V", step);
            $fdisplay(delays_file, "%.9e %.6f", step, midpoint - (dut.rise_time + dut.LATENCY));
            count++;
        end
        if (count == 0) $fatal(1, "delay_tb: %s holds no inputs", points_path);
        $fclose(delays_file);
        $finish;
    end

endmodule
