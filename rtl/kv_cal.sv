// Oscillator gain calibration.
// On the chosen band the filter is preset to vlo, then to vhi; after each change of vsel the
// preset wait passes before divided edges are counted over 128 reference cycles. The gain count
// is the count at vhi less the count at vlo, and calibration fails outside 4..63.
module kv_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic [9:0] preset_wait,
    input  logic [8:0] edges,
    output logic [1:0] vsel,
    output logic [7:0] kv,
    output logic       done,
    output logic       fail
);
    typedef enum logic [2:0] {IDLE, LOW_WAIT, LOW_COUNT, HIGH_WAIT, HIGH_COUNT, FINISH} state_t;
    state_t     state;
    logic [9:0] cycle;
    logic [8:0] start, window, count_low;
    logic [9:0] difference;

    assign window     = edges - start;
    assign difference = {1'b0, window} - {1'b0, count_low};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            cycle     <= '0;
            start     <= '0;
            count_low <= '0;
            vsel      <= 2'd0;
            kv        <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else if (!go) begin
            state <= IDLE;
            vsel  <= 2'd0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!done) begin
                        fail  <= 1'b0;
                        vsel  <= 2'd1;
                        cycle <= '0;
                        state <= LOW_WAIT;
                    end

                // vpre settles at vlo, then at vhi
                LOW_WAIT, HIGH_WAIT: begin
                    cycle <= cycle + 10'd1;
                    if (cycle >= preset_wait) begin
                        cycle <= '0;
                        start <= edges;
                        if (state == LOW_WAIT) state <= LOW_COUNT;
                        else                   state <= HIGH_COUNT;
                    end
                end

                // 128-cycle counts
                LOW_COUNT: begin
                    cycle <= cycle + 10'd1;
                    if (cycle == 10'd127) begin
                        count_low <= window;
                        cycle     <= '0;
                        vsel      <= 2'd2;
                        state     <= HIGH_WAIT;
                    end
                end

                HIGH_COUNT: begin
                    cycle <= cycle + 10'd1;
                    if (cycle == 10'd127) begin
                        if (difference[9])             kv <= 8'd0;
                        else if (difference[8])        kv <= 8'd255;
                        else                           kv <= difference[7:0];
                        fail  <= difference[9] || (difference < 10'd4) || (difference > 10'd63);
                        vsel  <= 2'd0;
                        done  <= 1'b1;
                        state <= FINISH;
                    end
                end

                FINISH: ;

                default: state <= IDLE;
            endcase
        end
endmodule
