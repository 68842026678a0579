// coedra_logic around a behavioural oscillator: start-up, registers, restarts and failures
`timescale 1ps/1ps
module coedra_logic_tb;
    localparam int REF_HALF = 4000;

    logic        hclk = 1'b0, hrst_n = 1'b1, hwe = 1'b0;
    logic [3:0]  haddr = 4'd0;
    logic [15:0] hwdata = 16'd0, hrdata;
    logic        ref_clk = 1'b0, div_clk = 1'b0, up = 1'b0, dn = 1'b0;
    logic        en, preset, run;
    logic [1:0]  vsel, m;
    logic [4:0]  band, trim;

    coedra_logic dut (.*);

    // clocks: the reference can stop; hclk's half period from +hclk_half=PS (default 10 ns)
    int  hclk_half = 10000;
    bit  ref_on = 1'b1;
    always #(hclk_half) hclk = !hclk;
    always begin
        #(REF_HALF);
        if (ref_on) ref_clk = !ref_clk;
    end

    // Oscillator: band b at vmid runs 1.044^(b - centre) times the reference, vlo and vhi move it
    // by -/+ gain. With run high it follows the reference 300 ps late (an ideal loop), unless
    // lockable is clear or slip sets a frequency error.
    real centre = 12.3;
    real gain = 0.1;
    bit  lockable = 1'b1;
    real slip = 0.0;
    real rate;
    always begin
        if (!en) begin
            div_clk = 1'b0;
            #1000;
        end else if (run && lockable && slip == 0.0 && ref_on) begin
            @(posedge ref_clk or negedge ref_on);
            if (ref_on) begin
                #300 div_clk = 1'b1;
                #2000 div_clk = 1'b0;
            end
        end else begin
            rate = 1.044 ** (real'(band) - centre);
            if (vsel == 2'd1) rate = rate * (1.0 - gain);
            if (vsel == 2'd2) rate = rate * (1.0 + gain);
            if (run) rate = lockable ? 1.0 + slip : 1.1;
            #(REF_HALF / rate) div_clk = !div_clk;
        end
    end

    int failures = 0, checks = 0;

    task automatic expect_true(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge hclk);
        hwe = 1'b1;
        haddr = address;
        hwdata = data;
        @(negedge hclk);
        hwe = 1'b0;
    endtask

    // a write, then STATUS's lock read every hclk cycle from the one after the write's edge
    task automatic write_lock_clear(input logic [3:0] address, input logic [15:0] data,
                                    input int cycles, input string what);
        bit shown = 1'b0;
        @(negedge hclk);
        hwe = 1'b1;
        haddr = address;
        hwdata = data;
        @(negedge hclk);
        hwe = 1'b0;
        haddr = 4'h8;
        repeat (cycles) begin
            #1 if (hrdata[0]) shown = 1'b1;
            @(negedge hclk);
        end
        expect_true(!shown, $sformatf("lock shown within %0d hclk cycles of %s", cycles, what));
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        @(negedge hclk);
        haddr = address;
        #1 data = hrdata;
    endtask

    function automatic int expected_band();
        int  best = 0;
        real error, best_error = 1.0e9;
        for (int b = 0; b < 32; b++) begin
            error = 64.0 * (1.044 ** (real'(b) - centre)) - 64.0;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = b;
            end
        end
        return best;
    endfunction

    // wait for STATUS[BIT] == VALUE, at most LIMIT_NS; returns the time taken in ns
    task automatic wait_status(input int bit_index, input bit value, input int limit_ns,
                               output int took_ns);
        logic [15:0] status;
        longint start = $time;
        took_ns = -1;
        forever begin
            read(4'h8, status);
            if (status[bit_index] == value) begin
                took_ns = int'(($time - start) / 1000);
                break;
            end
            if ($time - start > longint'(limit_ns) * 1000) break;
            #50_000;
        end
    endtask

    // run and preset change on the same reference edge, and preset is high whenever run is low
    always @(run or preset)
        if (hrst_n) #1 if (run == preset) begin
            failures++;
            $display("FAIL at %0t ps: run %0b with preset %0b", $time, run, preset);
        end

    logic [15:0] data, status;
    int took, kv_count, expected_trim;
    logic [4:0] locked_band;

    initial begin
        void'($value$plusargs("hclk_half=%d", hclk_half));
        #20_000 hrst_n = 1'b0;
        #100_000 hrst_n = 1'b1;
        #100_000;

        // reset values
        read(4'h1, data);  expect_true(data == 16'd7, $sformatf("MSEL %0d after reset", data));
        read(4'h3, data);  expect_true(data == 16'd128, "PRESET_WAIT after reset");
        read(4'h6, data);  expect_true(data == 16'd317, "TARGET6 after reset");
        read(4'h8, data);  expect_true(data == 16'd0, $sformatf("STATUS %h after reset", data));
        expect_true(m == 2'd3 && !en && preset && !run, "pins after reset");

        // a refused M
        write(4'h1, 16'd3);
        read(4'h1, data);   expect_true(data == 16'd7, "M changed by a refused write");
        read(4'h8, status); expect_true(status[6], "refused write not flagged");
        write(4'h8, 16'h0040);
        read(4'h8, status); expect_true(!status[6], "refused flag not cleared");

        // start-up to lock
        write(4'h0, 16'h0001);
        wait_status(0, 1'b1, 20_000, took);
        expect_true(took >= 0, "no lock within 20 us of enable");
        $display("lock %0d ns after enable", took);
        read(4'h9, data);  locked_band = data[4:0];
        expect_true(data == 16'(expected_band()), $sformatf("BAND %0d, expected %0d", data,
                                                            expected_band()));
        read(4'hC, data);  kv_count = data;
        expect_true(kv_count >= 23 && kv_count <= 28, $sformatf("KV %0d, expected about 25",
                                                                kv_count));
        expected_trim = 317 / kv_count - 2;
        read(4'hA, data);  expect_true(data == 16'(expected_trim), $sformatf("TRIM %0d, expected %0d",
                                                                     data, expected_trim));
        read(4'h8, status);
        expect_true(status[3] && status[11:8] == 4'd6 && !status[4] && !status[5] && !status[7],
                    $sformatf("STATUS %h when locked", status));
        expect_true(en && run && !preset && vsel == 2'd0 && band == locked_band &&
                    trim == 5'(expected_trim), "pins when locked");

        // a write of M: lock clear from the write's cycle until the answer, then relock
        write_lock_clear(4'h1, 16'd5, 5_000_000 / (2 * hclk_half), "a write of M");
        wait_status(0, 1'b1, 20_000, took);
        expect_true(took >= 0 && m == 2'd1, "no relock at M = 5");
        read(4'h8, status); expect_true(status[11:8] == 4'd6, "not locked after a write of M");

        // restart
        write_lock_clear(4'h0, 16'h0003, 5_000_000 / (2 * hclk_half), "a restart");
        read(4'h0, data);   expect_true(data == 16'd1, "restart reads back");
        wait_status(0, 1'b1, 20_000, took);
        expect_true(took >= 0, "no relock after restart");

        // loss of lock: 5% fast in run, sticky flag, restart and relock once the slip ends
        slip = 0.05;
        wait_status(1, 1'b1, 5_000, took);
        expect_true(took >= 0, "no loss of lock with 5% slip");
        read(4'h8, status); expect_true(!status[0], "lock shown after a loss");
        slip = 0.0;
        wait_status(0, 1'b1, 20_000, took);
        expect_true(took >= 0, "no relock after a loss");
        read(4'h8, status); expect_true(status[1], "loss of lock not sticky");
        write(4'h8, 16'h0002);
        read(4'h8, status); expect_true(!status[1], "loss of lock not cleared");

        // reference stops while locked: no reference, lock clear, registers read, disable works
        ref_on = 1'b0;
        wait_status(2, 1'b1, 5_000, took);
        expect_true(took >= 0, "no reference not flagged");
        read(4'h8, status); expect_true(!status[0], "lock shown without a reference");
        read(4'h9, data);   expect_true(data == 16'(locked_band), "BAND unreadable without a reference");
        write(4'h0, 16'h0000);
        #1000;
        expect_true(!en && !run && preset, "disable without a reference");
        ref_on = 1'b1;
        wait_status(2, 1'b0, 5_000, took);
        expect_true(took >= 0, "no reference stays after the reference returns");
        write(4'h0, 16'h0001);
        wait_status(0, 1'b1, 20_000, took);
        expect_true(took >= 0, "no relock after the reference returned");

        // calibration that cannot succeed: no tuning gain
        write(4'h0, 16'h0000);
        gain = 0.0;
        write(4'h0, 16'h0001);
        wait_status(7, 1'b1, 20_000, took);
        expect_true(took >= 0, "no Kv failure flagged without gain");
        #1_000_000;
        read(4'h8, status);
        expect_true(status[11:8] == 4'd7 && preset && !run && en, "not in FAIL after a Kv failure");
        gain = 0.1;

        // lock time-out
        write(4'h0, 16'h0000);
        lockable = 1'b0;
        write(4'h0, 16'h0001);
        wait_status(5, 1'b1, 30_000, took);
        expect_true(took >= 0, "no lock time-out");
        read(4'h8, status); expect_true(status[11:8] == 4'd7 && !run && preset, "time-out state");
        lockable = 1'b1;

        // band override: no search, calibration on the band written
        write(4'h0, 16'h0000);
        write(4'h2, 16'd20);
        write(4'h0, 16'h0005);
        wait_status(0, 1'b1, 20_000, took);
        read(4'h9, data);   expect_true(took >= 0 && data == 16'd20, "override band");

        // no band fits
        write(4'h0, 16'h0000);
        centre = -5.0;
        write(4'h0, 16'h0001);
        wait_status(4, 1'b1, 20_000, took);
        expect_true(took >= 0, "no band fits not flagged");
        read(4'h8, status); expect_true(status[11:8] == 4'd7 && !run && preset, "no-fit state");
        read(4'h9, data);   expect_true(data == 16'd0, "band past the bottom end");
        centre = 12.3;

        // enable with no reference at all
        write(4'h0, 16'h0000);
        ref_on = 1'b0;
        #2_000_000;
        write(4'h0, 16'h0001);
        wait_status(2, 1'b1, 256 * 2 * hclk_half / 1000 + 2_000, took);
        expect_true(took >= 0, "enable without a reference not flagged");
        ref_on = 1'b1;

        $display("coedra_logic_tb: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #2_000_000_000;
        $display("coedra_logic_tb: timed out");
        $finish;
    end
endmodule
