// Divided-edge count, brought into the reference domain.
// A Gray counter advances on every divided rising edge. The reference samples it on its falling
// edge through two flops, half a period away from the rising edge where the divided edge sits in
// lock, so a window's count does not move with the lock point. The binary count is registered on
// the reference's rising edge; window counts are differences of it, modulo 512.
module edge_count (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [8:0] edges
);
    logic [8:0] count, gray, sample, sample_sync;
    logic [8:0] decoded;

    // Divided domain, up to about 500 MHz in the search: the Gray code follows the count one edge
    // late, so neither path holds more than the increment.
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 9'd1;
            gray  <= count ^ (count >> 1);
        end

    // sampled on the falling reference edge
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            sample      <= '0;
            sample_sync <= '0;
        end else begin
            sample      <= gray;
            sample_sync <= sample;
        end

    // Gray to binary
    for (genvar k = 0; k < 9; k++) begin : g_decode
        assign decoded[k] = ^sample_sync[8:k];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) edges <= '0;
        else            edges <= decoded;
endmodule
