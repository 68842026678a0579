// Reset test: every output bit of coedra_logic after reset with its inputs held
`timescale 1ns/1ps
module reset_tb;
    logic        hclk = 1'b0, hrst_n = 1'b1, hwe = 1'b0;
    logic [3:0]  haddr = 4'd0;
    logic [15:0] hwdata = 16'd0;
    logic        ref_clk = 1'b0, div_clk = 1'b0, up = 1'b0, dn = 1'b0;
    logic [15:0] hrdata;
    logic        en, preset, run;
    logic [1:0]  vsel, m;
    logic [4:0]  band, trim;

    coedra_logic dut (.*);

    int checked = 0, unknown = 0;

    task automatic check(input string name, input logic [15:0] value, input int width);
        for (int k = 0; k < width; k++) begin
            checked++;
            if ($isunknown(value[k])) begin
                unknown++;
                $display("unknown %s[%0d] = %b", name, k, value[k]);
            end
        end
    endtask

    // Reset is asserted at 10 ns (a falling edge, which the flops' asynchronous reset needs) and
    // never released; no clock moves. hrdata is combinational, so each address is read by
    // stepping haddr alone.
    initial begin
        #10 hrst_n = 1'b0;
        #100;
        check("en", {15'd0, en}, 1);
        check("preset", {15'd0, preset}, 1);
        check("run", {15'd0, run}, 1);
        check("vsel", {14'd0, vsel}, 2);
        check("band", {11'd0, band}, 5);
        check("trim", {11'd0, trim}, 5);
        check("m", {14'd0, m}, 2);
        for (int a = 0; a < 16; a++) begin
            haddr = 4'(a);
            #10;
            check($sformatf("hrdata@%0d", a), hrdata, 16);
        end
        $display("output_bits = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $display("reset test finished");
        $finish;
    end
endmodule
