// ----------------------------------------------------------------------------
// alfdelta_model.sv  Real-number model of the modulator loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module alfdelta_model (
    input  logic       clk,
    input  real        vin,
    input  logic [5:0] trim,
    output logic       dout
);

    // ------------------------------------------------------------------------
    // Parameters, read from +model=FILE
    // ------------------------------------------------------------------------

    localparam int  TABLE = 128;
    localparam real UNSET = -1e300;
    localparam real PI    = 3.141592653589793;

    real r_in, c1, c_sum, ota_gain, ota_pole_hz, i1;
    real gm_table_x[TABLE], gm_table_y[TABLE];
    real g_out, r_z, c2, c_x2, i2;
    real q_trip, dac_rise, dac_fall;
    real delay_x[TABLE], delay_y[TABLE];
    real side_log[2][TABLE], side_delay[2][TABLE];    // ln|v| and delay, below and above the trip point
    int  side_points[2];
    real trim_step[64];
    real noise_v, gain_noise, jitter_rms, offset;
    real spike_tau[3], spike_amp[3], dac1_shift, dac1_lag_up, dac1_lag_down;
    int  gm_points, delay_points;

    // Clock edges lag clk by a fixed latency, so that an edge with negative
    // jitter can still be scheduled.
    localparam real LATENCY   = 0.1;    // ns
    localparam real STEP_MAX  = 4.0;    // ns, between events
    localparam real NOISE_DT  = 3.90625; // ns, noise sample-and-hold, a quarter period

    int  seed_jitter, seed_noise;
    bit  noise_on, jitter_on;

    // Replay: decisions read from +replay=FILE, one a rising edge, in place
    // of the comparator, to hold the loop filter to a transistor record
    int  replay_file;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real vs, x1, x2;            // summing node and integrator outputs, differential
    real spike[3];              // x1's transient after the last DAC edges, by time constant
    real x1_out;                // the OTA output, x1 with that transient
    real spike_time;            // when DAC1's edge under way passes its midpoint
    real shift1;                // DAC1 behind DAC2's ramp: its lag on this edge and dac1_shift
    real vc;                    // C2's voltage behind R_z, one side
    real time_now;              // ns, state is valid here
    real u_held;                // input over the interval being integrated
    int  trim_held;
    real noise_now, gain_now, noise_next_time;
    real s_from, s_to, ramp_start, ramp_end;   // DAC state, -1 or +1, and its edge
    real rise_time;             // last rising clk edge, for the half period
    bit  decision;
    real decision_delay;

    // ------------------------------------------------------------------------
    // Numerics
    // ------------------------------------------------------------------------

    // (exp(a h) - 1) / a and (exp(a h) - 1 - a h) / a^2, the weights of a
    // constant and of a ramp input, from ea = exp(a h), without the
    // cancellation at small a h
    function automatic real growth(input real a, input real h, input real ea);
        real ah;
        ah = a * h;
        if (ah > -1e-4 && ah < 1e-4) return h * (1.0 + ah / 2.0 + ah * ah / 6.0);
        return (ea - 1.0) / a;
    endfunction

    function automatic real ramp_growth(input real a, input real h, input real ea);
        real ah;
        ah = a * h;
        if (ah > -1e-3 && ah < 1e-3) return h * h * (0.5 + ah / 6.0 + ah * ah / 24.0);
        return (ea - 1.0 - ah) / (a * a);
    endfunction

    // $random(seed) as the Verilog standard gives it (IEEE 1364-2005,
    // section 17.9.3, uniform over the 32-bit integers), written out because
    // simulators differ in their own: the stream is Icarus's, draw for draw,
    // in any simulator. The generator steps 69069 s + 1 modulo 2^32, and its
    // upper 23 bits make the mantissa of a float in [1, 2).
    function automatic int unsigned draw(input bit for_noise);
        int unsigned state;
        real c, r;
        state = for_noise ? seed_noise : seed_jitter;
        if (state == 0) state = 259341593;
        state = state * 32'd69069 + 32'd1;
        if (for_noise) seed_noise = state; else seed_jitter = state;
        c = 1.0 + (state >> 9) / 8388608.0;
        c = c + c * 0.00000011920928955078125;
        r = 4294967296.0 * (c - 1.0) - 2147483648.0;
        if (r < 0) r = r - 1.0;
        r = (r < 0) ? $ceil(r) : $floor(r);
        if (r < -2147483648.0) r = -2147483648.0;
        if (r > 2147483647.0) r = 2147483647.0;
        return $unsigned(int'(r));
    endfunction

    // Jitter and noise draw from separate streams, so either can be
    // switched off without moving the other.
    function automatic real gaussian(input bit for_noise);
        real first, second;
        first  = (draw(for_noise) + 1.0) / 4294967297.0;
        second = (draw(for_noise) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // (exp(a h) - exp(b h)) / (a - b), the weight of an input exp(b t),
    // from the two exponentials
    function automatic real exp_growth(input real a, input real b, input real h, input real ea, input real eb);
        real d;
        d = (a - b) * h;
        if (d > -1e-6 && d < 1e-6) return h * ea * (1.0 - d / 2.0);
        return (ea - eb) / (a - b);
    endfunction

    // The table's segment that holds x, hunted from the last one found,
    // since x1 moves little between calls
    int gm_segment = 1;

    function automatic int gm_find(input real x);
        while (gm_segment > 1 && gm_table_x[gm_segment - 1] > x) gm_segment--;
        while (gm_segment < gm_points - 1 && gm_table_x[gm_segment] < x) gm_segment++;
        return gm_segment;
    endfunction

    function automatic real gm_current(input real x);
        int k;
        if (x <= gm_table_x[0]) return gm_table_y[0];
        if (x >= gm_table_x[gm_points - 1]) return gm_table_y[gm_points - 1];
        k = gm_find(x);
        return gm_table_y[k - 1] + (gm_table_y[k] - gm_table_y[k - 1])
               * (x - gm_table_x[k - 1]) / (gm_table_x[k] - gm_table_x[k - 1]);
    endfunction

    function automatic real gm_slope(input real x);
        int k;
        k = gm_find(x);
        return (gm_table_y[k] - gm_table_y[k - 1]) / (gm_table_x[k] - gm_table_x[k - 1]);
    endfunction

    function automatic real spike_total();
        return spike[0] + spike[1] + spike[2];
    endfunction

    // Delay from the sampling edge to the DAC current's midpoint, from the
    // table of its side of the trip point, linear in log|v| between points
    // and held beyond the ends.
    function automatic real quantizer_delay(input real overdrive);
        real x;
        int side, k, count;
        side  = (overdrive > 0) ? 1 : 0;
        count = side_points[side];
        x = $ln(((overdrive < 0) ? -overdrive : overdrive) + 1e-12);
        if (x <= side_log[side][0]) return side_delay[side][0];
        if (x >= side_log[side][count - 1]) return side_delay[side][count - 1];
        k = 1;
        while (side_log[side][k] < x) k++;
        return side_delay[side][k - 1] + (side_delay[side][k] - side_delay[side][k - 1])
               * (x - side_log[side][k - 1]) / (side_log[side][k] - side_log[side][k - 1]);
    endfunction

    function automatic real dac_state(input real t);
        if (t <= ramp_start) return s_from;
        if (t >= ramp_end) return s_to;
        return s_from + (s_to - s_from) * (t - ramp_start) / (ramp_end - ramp_start);
    endfunction

    // ------------------------------------------------------------------------
    // Loop equations over one interval of constant inputs
    // ------------------------------------------------------------------------
    //   (C1 + Cs) dvs/dt = (u - vs)/R_in + 2 s I1 - C1 dx1/dt
    //   dx1/dt           = wp (A vs - x1)
    //   per side of x2 (y = x2/2), with vc on C2 behind R_z:
    //   Cx dy/dt  = gm(x1) + s I2 - g_out y - (y - vc)/R_z
    //   C2 dvc/dt = (y - vc)/R_z
    // The input carries additive noise and a gain noise. The second stands
    // for the DAC1 current's own noise, which sets full scale, so in band it
    // reaches the input multiplied by the input.

    // x' = M x + b + r t over h (ns), exactly, by Sylvester's formula with
    // the two real roots of M: each function of M is
    // (f(l1) (M - l2) - f(l2) (M - l1)) / (l1 - l2). The slow root is taken
    // from the determinant to avoid the cancellation of a root near zero.
    task automatic linear2(input real m11, input real m12, input real m21, input real m22,
                           input real b1, input real b2, input real r1, input real r2,
                           input real e1, input real e2, input real e3,
                           input real d1, input real d2, input real d3,
                           input real h, inout real p, inout real q);
        real half_trace, det, root, l1, l2, e_1, e_2, g1, g2, k1, k2, w1, w2, v1, v2;
        half_trace = (m11 + m22) / 2.0;
        det  = m11 * m22 - m12 * m21;
        root = $sqrt(half_trace * half_trace - det);
        l2 = half_trace - root;
        l1 = det / l2;

        // weights of the state, the constant input, the ramp and the
        // exponential inputs, which drive the first component alone
        e_1 = $exp(l1 * h);
        e_2 = $exp(l2 * h);
        g1 = growth(l1, h, e_1);
        g2 = growth(l2, h, e_2);
        k1 = ramp_growth(l1, h, e_1);
        k2 = ramp_growth(l2, h, e_2);
        v1 = e_1 * p + g1 * b1 + k1 * r1;
        v2 = e_2 * p + g2 * b1 + k2 * r1;

        if (e1 != 0.0 || e2 != 0.0 || e3 != 0.0) begin
            v1 = v1 + exp_growth(l1, -1.0 / spike_tau[0], h, e_1, d1) * e1
                 + exp_growth(l1, -1.0 / spike_tau[1], h, e_1, d2) * e2
                 + exp_growth(l1, -1.0 / spike_tau[2], h, e_1, d3) * e3;
            v2 = v2 + exp_growth(l2, -1.0 / spike_tau[0], h, e_2, d1) * e1
                 + exp_growth(l2, -1.0 / spike_tau[1], h, e_2, d2) * e2
                 + exp_growth(l2, -1.0 / spike_tau[2], h, e_2, d3) * e3;
        end
        w1 = e_1 * q + g1 * b2 + k1 * r2;
        w2 = e_2 * q + g2 * b2 + k2 * r2;

        // (v, w) hold f(l) applied to the first and second components
        p = ((m11 - l2) * v1 - (m11 - l1) * v2 + m12 * (w1 - w2)) / (l1 - l2);
        q = (m21 * (v1 - v2) + (m22 - l2) * w1 - (m22 - l1) * w2) / (l1 - l2);
    endtask

    // The DAC state and the gm-C current move linearly over an interval,
    // from their values at its ends, which is exact inside a DAC ramp and
    // leaves only the curvature of x1 against time. x1's transient after a
    // DAC edge reaches the gm-C stage through the slope of its table, as
    // exponential inputs. DAC1 acts later than DAC2 by shift1: its own lag
    // behind the quantizer testbench's DAC on that edge, and dac1_shift, the
    // charge that the summing node's excursion loses through R_in.
    task automatic integrate(input real h, input real u, input real s1_start, input real s1_end,
                             input real s2_start, input real s2_end);
        real wp, scale, x1_start, j_start, j_end, slope, y;
        real decay[3];

        // integrator 1
        wp = 2.0 * PI * ota_pole_hz * 1e-9;                       // per ns
        scale = 1e-9 / (c1 + c_sum);
        x1_start = x1;
        linear2(-(1.0 / r_in + c1 * ota_gain * wp * 1e9) * scale, c1 * wp / (c1 + c_sum),
                wp * ota_gain, -wp,
                (u / r_in + 2.0 * s1_start * i1) * scale, 0.0,
                2.0 * (s1_end - s1_start) / h * i1 * scale, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, h, vs, x1);

        // integrator 2
        j_start = gm_current(x1_start) + s2_start * i2;
        j_end   = gm_current(x1) + s2_end * i2;
        slope = 0.0;
        for (int i = 0; i < 3; i++) decay[i] = (spike[i] != 0.0) ? $exp(-h / spike_tau[i]) : 0.0;
        if (spike[0] != 0.0 || spike[1] != 0.0 || spike[2] != 0.0)
            slope = gm_slope((x1_start + x1) / 2.0) / c_x2 * 1e-9;
        y  = x2 / 2.0;
        linear2(-(1.0 / r_z + g_out) / c_x2 * 1e-9, 1.0 / (r_z * c_x2) * 1e-9,
                1.0 / (r_z * c2) * 1e-9, -1.0 / (r_z * c2) * 1e-9,
                j_start / c_x2 * 1e-9, 0.0, (j_end - j_start) / h / c_x2 * 1e-9, 0.0,
                slope * spike[0], slope * spike[1], slope * spike[2], decay[0], decay[1], decay[2], h, y, vc);
        x2 = 2.0 * y;

        // a transient decayed below a microvolt is dropped, which saves its
        // exponentials for the rest of the period
        for (int i = 0; i < 3; i++) begin
            spike[i] = spike[i] * decay[i];
            if (spike[i] > -1e-6 && spike[i] < 1e-6) spike[i] = 0.0;
        end
    endtask

    // Bring the state from time_now to t. Intervals end at the corners of
    // both DAC ramps, at the midpoint where x1's transient starts, at noise
    // samples and at STEP_MAX.
    task automatic advance(input real t);
        real stop, h, u;
        while (time_now < t) begin
            stop = t;
            if (time_now < ramp_start && ramp_start < stop) stop = ramp_start;
            if (time_now < ramp_end && ramp_end < stop) stop = ramp_end;
            if (time_now < ramp_start + shift1 && ramp_start + shift1 < stop) stop = ramp_start + shift1;
            if (time_now < ramp_end + shift1 && ramp_end + shift1 < stop) stop = ramp_end + shift1;
            if (time_now < spike_time && spike_time < stop) stop = spike_time;
            if (noise_on && noise_next_time < stop) stop = noise_next_time;
            if (time_now + STEP_MAX < stop) stop = time_now + STEP_MAX;
            h = stop - time_now;
            u = u_held * (1.0 + gain_now) + offset + trim_step[trim_held] + noise_now;
            if (h > 1e-9)
                integrate(h, u, dac_state(time_now - shift1), dac_state(stop - shift1),
                          dac_state(time_now), dac_state(stop));
            time_now = stop;
            if (time_now == spike_time)
                for (int i = 0; i < 3; i++) spike[i] = spike[i] + (s_to - s_from) * spike_amp[i];
            if (noise_on && time_now >= noise_next_time) begin
                noise_now = gaussian(1) * noise_v / $sqrt(2.0 * NOISE_DT * 1e-9);
                gain_now  = gaussian(1) * gain_noise / $sqrt(2.0 * NOISE_DT * 1e-9);
                noise_next_time = noise_next_time + NOISE_DT;
            end
        end
        x1_out = x1 + spike_total();
    endtask

    // A replay starts from a transistor record's states at a sampling edge,
    // with the DAC in the state it then holds and the input u. The summing
    // node is taken on the ramp that the OTA then follows, and C2 as lagging
    // the x2 node by the current through R_z.
    task automatic start(input real x1_start, input real x2_start, input real s_start, input real u);
        real wp, y;
        wp = 2.0 * PI * ota_pole_hz;
        time_now = $realtime;
        x1 = x1_start;
        x2 = x2_start;
        vs = (x1 + (u / r_in + 2.0 * s_start * i1) / (c1 * wp)) / (ota_gain + 1.0 / (r_in * c1 * wp));
        y  = x2 / 2.0;
        vc = y - r_z * (gm_current(x1) + s_start * i2 - g_out * y);
        s_from = s_start;
        s_to   = s_start;
        ramp_start = -1;
        ramp_end   = -1;
        spike_time = -1;
        shift1 = dac1_shift;
        for (int i = 0; i < 3; i++) spike[i] = 0.0;
        x1_out = x1;
    endtask

    // The same from a record that holds the summing node and C2 as well
    task automatic restart(input real x1_start, input real x2_start, input real vs_start, input real vc_start,
                           input real s_start);
        advance($realtime);
        x1 = x1_start;
        x2 = x2_start;
        vs = vs_start;
        vc = vc_start / 2.0;
        for (int i = 0; i < 3; i++) spike[i] = 0.0;
        x1_out = x1;
        s_from = s_start;
        s_to   = s_start;
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Lines are 'name value', or a table's 'name count' and then count
    // lines 'x y'. Blank lines and lines from '#' are skipped.
    function automatic string next_line(input int file);
        string line;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == " "))
                line = line.substr(0, line.len() - 2);
            while (line.len() > 0 && line[0] == " ") line = line.substr(1, line.len() - 1);
            if (line.len() > 0 && line[0] != "#") return line;
        end
        return "";
    endfunction

    real table_x[TABLE], table_y[TABLE];

    task automatic read_table(input int file, input string name, input int count);
        string line;
        real x, y;
        if (count < 2 || count > TABLE) $fatal(1, "model: table %s has %0d points", name, count);
        for (int k = 0; k < count; k++) begin
            line = next_line(file);
            if ($sscanf(line, "%f %f", x, y) != 2) $fatal(1, "model: table %s ends at point %0d", name, k);
            table_x[k] = x;
            table_y[k] = y;
            if (k > 0 && table_x[k] <= table_x[k - 1]) $fatal(1, "model: table %s is not ascending at point %0d", name, k);
        end
    endtask

    task automatic require(input real value, input string name);
        if (value == UNSET) $fatal(1, "model: parameter %s is not given", name);
    endtask

    initial begin
        string path, line, name;
        real value, extra;
        int file, seed, found;

        if (!$value$plusargs("model=%s", path)) $fatal(1, "model: no +model=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        r_in = UNSET;       c1 = UNSET;         c_sum = UNSET;
        ota_gain = UNSET;   ota_pole_hz = UNSET;
        i1 = UNSET;         i2 = UNSET;         g_out = UNSET;
        r_z = UNSET;        c2 = UNSET;         c_x2 = UNSET;
        q_trip = UNSET;
        dac_rise = UNSET;   dac_fall = UNSET;   offset = UNSET;
        noise_v = UNSET;    gain_noise = UNSET; jitter_rms = UNSET;
        dac1_shift = UNSET; dac1_lag_up = UNSET; dac1_lag_down = UNSET;
        for (int i = 0; i < 3; i++) begin
            spike_tau[i] = UNSET;
            spike_amp[i] = UNSET;
        end
        gm_points = 0;
        delay_points = 0;
        trim_step[0] = UNSET;
        for (line = next_line(file); line != ""; line = next_line(file)) begin
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: %s: cannot read '%s'", path, line);
            if (name == "r_in") r_in = value;
            else if (name == "c1") c1 = value;
            else if (name == "c_sum") c_sum = value;
            else if (name == "ota_gain") ota_gain = value;
            else if (name == "ota_pole_hz") ota_pole_hz = value;
            else if (name == "i1") i1 = value;
            else if (name == "g_out") g_out = value;
            else if (name == "r_z") r_z = value;
            else if (name == "c2") c2 = value;
            else if (name == "c_x2") c_x2 = value;
            else if (name == "i2") i2 = value;
            else if (name == "q_trip") q_trip = value;
            else if (name == "dac_rise") dac_rise = value * 1e9;
            else if (name == "dac_fall") dac_fall = value * 1e9;
            else if (name == "offset") offset = value;
            else if (name == "noise_v") noise_v = value;
            else if (name == "gain_noise") gain_noise = value;
            else if (name == "jitter_rms") jitter_rms = value * 1e9;
            else if (name == "dac1_shift") dac1_shift = value * 1e9;
            else if (name == "dac1_lag_up") dac1_lag_up = value * 1e9;
            else if (name == "dac1_lag_down") dac1_lag_down = value * 1e9;
            else if (name == "spike_tau1") spike_tau[0] = value * 1e9;
            else if (name == "spike_tau2") spike_tau[1] = value * 1e9;
            else if (name == "spike_tau3") spike_tau[2] = value * 1e9;
            else if (name == "spike_amp1") spike_amp[0] = value;
            else if (name == "spike_amp2") spike_amp[1] = value;
            else if (name == "spike_amp3") spike_amp[2] = value;
            else if (name == "gm") begin
                gm_points = int'(value);
                read_table(file, name, gm_points);
                for (int k = 0; k < gm_points; k++) begin
                    gm_table_x[k] = table_x[k];
                    gm_table_y[k] = table_y[k];
                end
            end
            else if (name == "delay") begin
                delay_points = int'(value);
                read_table(file, name, delay_points);
                for (int k = 0; k < delay_points; k++) begin
                    delay_x[k] = table_x[k];
                    delay_y[k] = table_y[k];
                end
                side_points = '{0, 0};
                // the negative side is stored from the trip point outwards
                for (int k = delay_points - 1; k >= 0; k--)
                    if (delay_x[k] < 0) begin
                        side_log[0][side_points[0]] = $ln(-delay_x[k]);
                        side_delay[0][side_points[0]] = delay_y[k] * 1e9;
                        side_points[0]++;
                    end
                for (int k = 0; k < delay_points; k++)
                    if (delay_x[k] > 0) begin
                        side_log[1][side_points[1]] = $ln(delay_x[k]);
                        side_delay[1][side_points[1]] = delay_y[k] * 1e9;
                        side_points[1]++;
                    end
                if (side_points[0] < 2 || side_points[1] < 2)
                    $fatal(1, "model: the delay table needs two points on each side of the trip point");
            end
            else if (name == "trim") begin
                if (int'(value) != 64) $fatal(1, "model: the trim table has %0d codes", int'(value));
                read_table(file, name, 64);
                for (int k = 0; k < 64; k++) trim_step[k] = table_y[k];
            end
            else $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);
        require(r_in, "r_in");          require(c1, "c1");
        require(c_sum, "c_sum");        require(ota_gain, "ota_gain");
        require(ota_pole_hz, "ota_pole_hz");
        require(i1, "i1");              require(i2, "i2");
        require(g_out, "g_out");        require(r_z, "r_z");
        require(c2, "c2");              require(c_x2, "c_x2");
        require(q_trip, "q_trip");
        require(dac_rise, "dac_rise");  require(dac_fall, "dac_fall");
        require(offset, "offset");      require(noise_v, "noise_v");
        require(gain_noise, "gain_noise");
        require(jitter_rms, "jitter_rms");
        require(dac1_shift, "dac1_shift");
        require(dac1_lag_up, "dac1_lag_up");    require(dac1_lag_down, "dac1_lag_down");
        for (int i = 0; i < 3; i++) begin
            require(spike_tau[i], "spike_tau");
            require(spike_amp[i], "spike_amp");
            if (spike_tau[i] <= 0) $fatal(1, "model: spike_tau%0d is not positive", i + 1);
        end
        require(trim_step[0], "trim");
        if (gm_points == 0) $fatal(1, "model: no gm table");
        if (delay_points == 0) $fatal(1, "model: no delay table");

        if ($value$plusargs("offset=%f", extra)) offset = offset + extra;
        seed = 1;
        found = $value$plusargs("seed=%d", seed);
        seed_jitter = 2 * seed + 1;
        seed_noise  = 2 * seed + 2;
        replay_file = 0;
        if ($value$plusargs("replay=%s", path)) begin
            replay_file = $fopen(path, "r");
            if (replay_file == 0) $fatal(1, "model: cannot open %s", path);
        end
        noise_on  = !$test$plusargs("no_noise") && (noise_v > 0 || gain_noise > 0);
        jitter_on = !$test$plusargs("no_jitter") && jitter_rms > 0;

        vs = 0; x1 = 0; vc = 0; x1_out = 0;
        for (int i = 0; i < 3; i++) spike[i] = 0.0;
        spike_time = -1;
        time_now = 0;
        u_held = vin;
        trim_held = int'(trim);
        noise_now = 0;
        gain_now = 0;
        noise_next_time = 0;
        s_from = -1; s_to = -1;
        ramp_start = -1; ramp_end = -1;
        shift1 = dac1_shift;
        x2 = 0;
        dout = 0;
        decision = 0;
    end

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    // The input and code seen since the last event hold until this one.
    always @(vin) begin
        advance($realtime);
        u_held = vin;
    end

    // An unknown code, which only a four-state simulator shows before the
    // logic's reset, counts as the middle one.
    always @(trim) begin
        advance($realtime);
        trim_held = (^trim === 1'bx) ? 32 : int'(trim);
    end

    // ------------------------------------------------------------------------
    // Quantizer: master on the rising edge, slave on the falling edge
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        real jitter;
        rise_time = $realtime;
        jitter = jitter_on ? gaussian(0) * jitter_rms : 0.0;
        #(LATENCY + jitter);
        advance($realtime);
        decision = (x2 - q_trip) > 0;
        decision_delay = quantizer_delay(x2 - q_trip);
        if (replay_file != 0) begin
            int bit_read;
            if ($fscanf(replay_file, "%d", bit_read) != 1) $fatal(1, "model: the replay ends at %.3f ns", $realtime);
            decision = bit_read != 0;
            decision_delay = quantizer_delay((decision ? 1.0 : -1.0) * ((x2 > q_trip) ? x2 - q_trip : q_trip - x2));
        end
    end

    // The DAC follows the jittered falling edge by the slave's own delay,
    // which the delay curve holds on top of the bench's half period.
    always @(negedge clk) begin
        real jitter, half_period, ramp, wait_time;
        bit  next;
        next = decision;
        half_period = $realtime - rise_time;
        jitter = jitter_on ? gaussian(0) * jitter_rms : 0.0;
        ramp = next ? dac_rise : dac_fall;
        wait_time = LATENCY + jitter + decision_delay - half_period - ramp / 2.0;
        #((wait_time > 0) ? wait_time : 0.0);
        advance($realtime);
        if ((next ? 1.0 : -1.0) != s_to) begin
            s_from = s_to;
            s_to = next ? 1.0 : -1.0;
            ramp_start = $realtime;
            ramp_end   = $realtime + ramp;
            shift1     = dac1_shift + (next ? dac1_lag_up : dac1_lag_down);
            spike_time = $realtime + ramp / 2.0 + shift1 - dac1_shift;
        end
        dout = next;
    end

endmodule
