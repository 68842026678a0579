// Reference monitor.
// The reference advances a 3-bit Gray count of its own edges; the divided clock synchronises it
// and counts its own rising edges since the count last moved. Eight divided edges with no movement
// set no_reference, and the first movement clears it. A 3-bit count cannot alias to "no movement"
// unless eight reference edges fall within one divided period, far outside the band plan.
module ref_monitor (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    output logic no_reference
);
    logic [2:0] ref_count, ref_gray;
    logic [2:0] seen, last;
    logic [2:0] quiet;

    // reference edges, Gray coded
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 3'd1;
            ref_gray  <= ref_count ^ (ref_count >> 1);
        end

    sync2 #(.WIDTH(3)) u_sync (.clk(div_clk), .rst_n(div_rst_n), .d(ref_gray), .q(seen));

    // divided edges without a reference edge
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            last         <= '0;
            quiet        <= '0;
            no_reference <= 1'b0;
        end else begin
            last <= seen;
            if (seen != last) begin
                quiet        <= '0;
                no_reference <= 1'b0;
            end else if (quiet == 3'd7) begin
                no_reference <= 1'b1;
            end else begin
                quiet <= quiet + 3'd1;
            end
        end
endmodule
