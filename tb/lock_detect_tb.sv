// lock_detect: the divided edge swept across the falling-edge sampling point, then losses of lock
`timescale 1ps/1ps
module lock_detect_tb;
    localparam int REF_PERIOD = 8000;

    logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic       active = 1'b0, up = 1'b0, dn = 1'b0;
    logic [8:0] edges;
    logic       lock, loss;

    edge_count u_edges (.div_clk, .div_rst_n(rst_n), .ref_clk, .ref_rst_n(rst_n), .edges);
    lock_detect u_lock (.clk(ref_clk), .rst_n, .active, .edges, .up, .dn, .lock, .loss);

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // divided edge: OFFSET after each rising reference edge with +/- 50 ps of jitter, or free
    // running at FREE_PERIOD
    int  offset = 300;
    int  free_period = 0;
    int  up_width = 200;
    int  seed = 7;
    int  jitter;
    always @(posedge ref_clk)
        if (free_period == 0) begin
            jitter = $random(seed) % 51;
            fork
                begin
                    #(offset + jitter) div_clk = 1'b1;
                    #1000 div_clk = 1'b0;
                end
                begin
                    // pump pulse after the reference edge
                    #(100) up = 1'b1;
                    #(up_width) up = 1'b0;
                end
            join_none
        end
    always begin
        wait (free_period != 0);
        #(free_period / 2) div_clk = 1'b1;
        #(free_period / 2) div_clk = 1'b0;
    end

    int failures = 0, checks = 0;
    int losses = 0, off_counts = 0, windows = 0;
    always @(posedge ref_clk) if (loss) losses++;
    // window counts at each window's close
    always @(posedge ref_clk)
        if (active && u_lock.started && u_lock.cycle == 6'd0) begin
            windows++;
            if (u_lock.count != 9'd64) off_counts++;
        end

    task automatic expect_true(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    initial begin
        cycles(3);
        rst_n = 1'b1;
        cycles(3);

        // lock near the rising edge: three good windows, not fewer
        active = 1'b1;
        cycles(64 * 3 - 4);
        expect_true(!lock, "lock before three windows");
        cycles(64 + 8);
        expect_true(lock, "no lock after four windows");

        // sweep the divided edge across the falling edge at 4 ns, 50 ps a window, and step it
        // by 200 ps there
        windows = 0;
        off_counts = 0;
        for (int t = 300; t <= 7000; t += 50) begin
            offset = t;
            cycles(64);
            expect_true(lock, $sformatf("lock dropped at offset %0d ps", t));
        end
        for (int k = 0; k < 20; k++) begin
            offset = (k % 2) ? 4100 : 3900;
            cycles(64);
        end
        offset = 300;
        cycles(128);
        expect_true(lock && losses == 0, $sformatf("lock %0b, %0d losses through the sweep", lock,
                                                   losses));
        expect_true(off_counts > 0, "no window read 63 or 65: the sampling point was not crossed");
        $display("sweep: %0d windows, %0d read 63 or 65, %0d losses", windows, off_counts, losses);

        // 5% fast: two bad windows, then loss of lock
        free_period = REF_PERIOD * 95 / 100;
        cycles(64 * 4);
        expect_true(!lock && losses == 1, $sformatf("fast: lock %0b, %0d losses", lock, losses));
        expect_true(!lock, "relock while fast");
        free_period = 0;

        // restart, lock, then pump pulses still high at the falling edge
        active = 1'b0;
        cycles(2);
        active = 1'b1;
        cycles(64 * 4 + 8);
        expect_true(lock, "no lock after restart");
        up_width = 4500;
        cycles(64 * 4);
        expect_true(!lock && losses == 2, $sformatf("wide pulses: lock %0b, %0d losses", lock,
                                                   losses));
        up_width = 200;

        // held in reset while inactive
        active = 1'b0;
        cycles(2);
        expect_true(!lock && !loss, "lock while inactive");

        $display("lock_detect_tb: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #200_000_000;
        $display("lock_detect_tb: timed out");
        $finish;
    end
endmodule
