// Pump code from the loop-gain target.
// trim = clamp(floor(target / kv) - 2, 0, 31), so that Icp Kv / N stays at the target for each M.
// The quotient comes from a restoring divider, one bit a cycle; the code is written the cycle
// after the last bit, and done rises with it.
module icp_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic [9:0] target,
    input  logic [7:0] kv,
    output logic [4:0] trim,
    output logic       done
);
    logic       busy;
    logic [3:0] bit_count;
    logic [9:0] quotient;
    logic [7:0] remainder;
    logic [8:0] shifted;
    logic [7:0] trial;
    logic       borrow;

    // one restoring step
    assign shifted = {remainder, quotient[9]};
    assign borrow  = shifted < {1'b0, kv};
    assign trial   = shifted[7:0] - kv;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            bit_count <= '0;
            quotient  <= '0;
            remainder <= '0;
            trim      <= 5'd16;
            done      <= 1'b0;
        end else if (!go) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (!busy && !done) begin
            busy      <= 1'b1;
            bit_count <= '0;
            quotient  <= target;
            remainder <= '0;
        end else if (busy && bit_count != 4'd10) begin
            remainder <= borrow ? shifted[7:0] : trial;
            quotient  <= {quotient[8:0], !borrow};
            bit_count <= bit_count + 4'd1;
        end else if (busy) begin
            // clamp and write
            busy <= 1'b0;
            done <= 1'b1;
            if (quotient < 10'd2)       trim <= 5'd0;
            else if (quotient > 10'd33) trim <= 5'd31;
            else                        trim <= 5'(quotient - 10'd2);
        end
endmodule
