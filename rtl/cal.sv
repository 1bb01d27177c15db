// ----------------------------------------------------------------------------
// cal.sv  Start-up offset calibration of the trim code
// ----------------------------------------------------------------------------

module cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Timing and sizes
    // ------------------------------------------------------------------------

    localparam logic [11:0] WAIT_LAST    = 12'd1023;
    localparam logic [11:0] SETTLE_LAST  = 12'd255;
    localparam logic [11:0] MEASURE_LAST = 12'd4095;
    localparam logic [5:0]  MIDDLE       = 6'd32;
    localparam logic [5:0]  TOP          = 6'd63;
    localparam int          SUM_BITS     = 24;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        SETTLE,
        MEASURE,
        DECIDE
    } state_t;

    state_t                      state;
    logic                        start_last;
    logic [11:0]                 count;
    logic [2:0]                  bit_index;
    logic                        neighbour;
    logic signed [SUM_BITS-1:0]  sum;
    logic [SUM_BITS-1:0]         kept_size;
    logic [5:0]                  kept_code;

    // ------------------------------------------------------------------------
    // Triangular weight and sum magnitude
    // ------------------------------------------------------------------------

    // The weight rises 1..2048 over the first half of the window and falls
    // 2048..1 over the second, where -count in 12 bits is 4096 - count.
    logic [11:0]                 weight;
    logic signed [SUM_BITS-1:0]  step;
    logic [SUM_BITS-1:0]         sum_size;
    logic                        too_high;
    logic [5:0]                  trial_bit;
    logic [5:0]                  decided;

    assign weight    = count[11] ? -count : count + 12'd1;
    assign step      = dout ? $signed({12'd0, weight}) : -$signed({12'd0, weight});
    assign sum_size  = sum[SUM_BITS-1] ? -sum : sum;

    // A positive sum means too many ones, so the trial code is too high.
    assign too_high  = !sum[SUM_BITS-1] && (sum != '0);
    assign trial_bit = 6'd1 << bit_index;
    assign decided   = too_high ? (trim & ~trial_bit) : trim;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_last <= 1'b0;
            count      <= '0;
            bit_index  <= 3'd5;
            neighbour  <= 1'b0;
            sum        <= '0;
            kept_size  <= '0;
            kept_code  <= MIDDLE;
            trim       <= MIDDLE;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state     <= WAIT;
                        count     <= '0;
                        bit_index <= 3'd5;
                        neighbour <= 1'b0;
                        trim      <= MIDDLE;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                    end
                end

                WAIT: begin
                    count <= count + 12'd1;
                    if (count == WAIT_LAST) begin
                        state <= SETTLE;
                        count <= '0;
                    end
                end

                SETTLE: begin
                    count <= count + 12'd1;
                    sum   <= '0;
                    if (count == SETTLE_LAST) begin
                        state <= MEASURE;
                        count <= '0;
                    end
                end

                // count wraps from 4095 to 0 at the end of the window
                MEASURE: begin
                    count <= count + 12'd1;
                    sum   <= sum + step;
                    if (count == MEASURE_LAST)
                        state <= DECIDE;
                end

                DECIDE: begin
                    state <= SETTLE;

                    // successive approximation, MSB first
                    if (!neighbour && bit_index != 3'd0) begin
                        trim      <= decided | (trial_bit >> 1);
                        bit_index <= bit_index - 3'd1;

                    // last bit: measure the other code of the final pair
                    end else if (!neighbour) begin
                        kept_code <= trim;
                        kept_size <= sum_size;
                        neighbour <= 1'b1;
                        if (too_high) begin
                            trim <= trim - 6'd1;
                        end else if (trim != TOP) begin
                            trim <= trim + 6'd1;
                        end else begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end

                    // pair compared: keep the code with the smaller sum
                    end else begin
                        if (sum_size >= kept_size)
                            trim <= kept_code;
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
