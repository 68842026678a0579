// Band search.
// Each count sets a band, waits 8 cycles and counts divided edges over 64 reference cycles against
// 64. A SAR from band 16 keeps a bit when its trial counts under 64 (too slow), and a sixth count
// measures whichever of p and p + 1 (p = min(b, 30)) the last trial did not, so the choice rests
// on two measured counts, end bands included. The count nearer 64 wins (ties to the lower band),
// and no band fits when it is off by more than 6.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       clear,
    input  logic       use_override,
    input  logic [4:0] override_band,
    input  logic [8:0] edges,
    output logic [4:0] band,
    output logic [7:0] count,
    output logic       done,
    output logic       no_fit
);
    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, FINISH} state_t;
    state_t     state;
    logic [6:0] cycle;
    logic [8:0] start, window;
    logic [7:0] measured;
    logic [2:0] step;
    logic [4:0] result;
    logic [4:0] last_band;
    logic [7:0] last_count;
    logic [4:0] lower, upper, choice;
    logic [7:0] lower_count, upper_count, lower_error, upper_error, choice_count;
    logic       pick_upper;

    // window count, saturated to 8 bits
    assign window   = edges - start;
    assign measured = window[8] ? 8'd255 : window[7:0];

    // pair around the SAR result
    assign lower = (result == 5'd31) ? 5'd30 : result;
    assign upper = lower + 5'd1;

    // the last trial is one of the pair, the sixth count the other
    assign lower_count  = (last_band == lower) ? last_count : measured;
    assign upper_count  = (last_band == lower) ? measured : last_count;
    assign lower_error  = (lower_count >= 8'd64) ? lower_count - 8'd64 : 8'd64 - lower_count;
    assign upper_error  = (upper_count >= 8'd64) ? upper_count - 8'd64 : 8'd64 - upper_count;
    assign pick_upper   = upper_error < lower_error;
    assign choice       = pick_upper ? upper : lower;
    assign choice_count = pick_upper ? upper_count : lower_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            cycle      <= '0;
            start      <= '0;
            step       <= '0;
            result     <= '0;
            last_band  <= '0;
            last_count <= '0;
            band       <= '0;
            count      <= '0;
            done       <= 1'b0;
            no_fit     <= 1'b0;
        end else if (clear) begin
            state  <= IDLE;
            band   <= '0;
            done   <= 1'b0;
            no_fit <= 1'b0;
        end else if (!go) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!done) begin
                        no_fit <= 1'b0;
                        if (use_override) begin
                            band <= override_band;
                            done <= 1'b1;
                        end else begin
                            step   <= 3'd4;
                            result <= '0;
                            band   <= 5'd16;
                            cycle  <= '0;
                            state  <= SETTLE;
                        end
                    end

                // oscillator settles on the new band
                SETTLE: begin
                    cycle <= cycle + 7'd1;
                    if (cycle == 7'd7) begin
                        cycle <= '0;
                        start <= edges;
                        state <= MEASURE;
                    end
                end

                // 64-cycle count
                MEASURE: begin
                    cycle <= cycle + 7'd1;
                    if (cycle == 7'd63) begin
                        count <= measured;
                        cycle <= '0;
                        state <= SETTLE;
                        if (step != 3'd7) begin
                            // SAR trial: keep the bit when too slow
                            last_band  <= band;
                            last_count <= measured;
                            if (measured < 8'd64) result <= band;
                            if (step == 3'd0) begin
                                // sixth count: the member of the pair not just counted
                                step <= 3'd7;
                                if (measured < 8'd64) band <= (band == 5'd31) ? 5'd30 : band + 5'd1;
                                else                  band <= band - 5'd1;
                            end else begin
                                step <= step - 3'd1;
                                band <= ((measured < 8'd64) ? band : band & ~(5'd1 << step))
                                        | (5'd1 << (step - 3'd1));
                            end
                        end else begin
                            // decision on the two counts of the pair
                            band   <= choice;
                            count  <= choice_count;
                            no_fit <= (choice_count < 8'd58) || (choice_count > 8'd70);
                            done   <= 1'b1;
                            state  <= FINISH;
                        end
                    end
                end

                FINISH: ;

                default: state <= IDLE;
            endcase
        end
endmodule
