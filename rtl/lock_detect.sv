// Lock detector.
// Windows of 64 reference cycles: a window is good when the divided count is 64 +/- 1 and neither
// pump pulse was high at any falling reference edge in it. Lock follows three consecutive good
// windows, loss of lock two consecutive bad ones. The pump pulses are sampled on the falling edge
// through two flops, since in lock they are narrow pulses just after the rising edge.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic [8:0] edges,
    input  logic       up,
    input  logic       dn,
    output logic       lock,
    output logic       loss
);
    logic       up_meta, dn_meta, up_fall, dn_fall;
    logic [5:0] cycle;
    logic       started;
    logic [8:0] start, count;
    logic       pulse_seen, pulse_any, good;
    logic [1:0] good_run;
    logic       bad_run;

    // pump pulses at the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            up_meta <= 1'b0;
            dn_meta <= 1'b0;
            up_fall <= 1'b0;
            dn_fall <= 1'b0;
        end else begin
            up_meta <= up;
            dn_meta <= dn;
            up_fall <= up_meta;
            dn_fall <= dn_meta;
        end

    assign count     = edges - start;
    assign pulse_any = pulse_seen | up_fall | dn_fall;
    assign good      = (count >= 9'd63) && (count <= 9'd65) && !pulse_any;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle      <= '0;
            started    <= 1'b0;
            start      <= '0;
            pulse_seen <= 1'b0;
            good_run   <= '0;
            bad_run    <= 1'b0;
            lock       <= 1'b0;
            loss       <= 1'b0;
        end else if (!active) begin
            cycle      <= '0;
            started    <= 1'b0;
            start      <= '0;
            pulse_seen <= 1'b0;
            good_run   <= '0;
            bad_run    <= 1'b0;
            lock       <= 1'b0;
            loss       <= 1'b0;
        end else begin
            loss  <= 1'b0;
            cycle <= cycle + 6'd1;

            // first window opens
            if (!started) begin
                started    <= 1'b1;
                cycle      <= 6'd1;
                start      <= edges;
                pulse_seen <= 1'b0;
            end else if (cycle == 6'd0) begin
                start      <= edges;
                pulse_seen <= 1'b0;

                // window closes
                if (good) begin
                    bad_run <= 1'b0;
                    if (good_run == 2'd2) lock <= 1'b1;
                    if (good_run != 2'd3) good_run <= good_run + 2'd1;
                end else begin
                    good_run <= '0;
                    if (lock && bad_run) begin
                        lock    <= 1'b0;
                        loss    <= 1'b1;
                        bad_run <= 1'b0;
                    end else begin
                        bad_run <= lock;
                    end
                end
            end else begin
                pulse_seen <= pulse_any;
            end
        end
endmodule
