// band_search with a behavioural oscillator whose divided rate follows the band
`timescale 1ps/1ps
module band_search_tb;
    localparam real REF_HALF = 4000.0;
    localparam real STEP = 1.044;

    logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic       go = 1'b0, clear = 1'b0, use_override = 1'b0;
    logic [4:0] override_band = 5'd0;
    logic [8:0] edges;
    logic [4:0] band;
    logic [7:0] count;
    logic       done, no_fit;

    edge_count u_edges (.div_clk, .div_rst_n(rst_n), .ref_clk, .ref_rst_n(rst_n), .edges);
    band_search u_search (.clk(ref_clk), .rst_n, .go, .clear, .use_override, .override_band,
                          .edges, .band, .count, .done, .no_fit);

    always #(REF_HALF) ref_clk = !ref_clk;

    // band b runs at 1.044^(b - centre) times the reference rate
    real centre = 0.0;
    function automatic real ratio(input int b);
        return STEP ** (real'(b) - centre);
    endfunction
    always #(REF_HALF / ratio(band)) div_clk = !div_clk;

    int failures = 0, checks = 0;
    int measured_band[8];
    int measured_count[8];
    int measures = 0;

    // every count the search takes, read where it decides
    always @(posedge ref_clk)
        if (u_search.state == 2'd2 && u_search.cycle == 7'd63 && measures < 8) begin
            measured_band[measures]  = band;
            measured_count[measures] = u_search.measured;
            measures++;
        end

    task automatic expect_true(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL centre %0.2f: %s", centre, what);
        end
    endtask

    task automatic search_case(input real centre_in);
        int    sar, best, lower, upper, chosen, expected_count;
        real   ideal, error, best_error;
        centre   = centre_in;
        measures = 0;
        go       = 1'b1;
        wait (done);
        @(posedge ref_clk);

        // six counts, each the rate of its band
        expect_true(measures == 6, $sformatf("%0d counts, 6 expected", measures));
        for (int k = 0; k < measures && k < 6; k++) begin
            ideal = 64.0 * ratio(measured_band[k]);
            expect_true(measured_count[k] >= $floor(ideal) - 1 && measured_count[k] <= $ceil(ideal) + 1,
                        $sformatf("band %0d counted %0d, rate gives %0.2f", measured_band[k],
                                  measured_count[k], ideal));
        end

        // SAR on the measured counts, then the pair p, p + 1
        sar = 0;
        for (int k = 0; k < 5; k++) begin
            expect_true(measured_band[k] == (sar | (1 << (4 - k))),
                        $sformatf("trial %0d on band %0d, expected %0d", k, measured_band[k],
                                  sar | (1 << (4 - k))));
            if (measured_count[k] < 64) sar = measured_band[k];
        end
        lower = (sar == 31) ? 30 : sar;
        upper = lower + 1;
        expect_true((measured_band[4] == lower && measured_band[5] == upper)
                    || (measured_band[4] == upper && measured_band[5] == lower),
                    $sformatf("last counts on %0d and %0d, pair %0d, %0d", measured_band[4],
                              measured_band[5], lower, upper));

        // the choice: one of the two counted bands, the count nearer 64, ties low
        chosen = -1;
        for (int k = 4; k < 6; k++) if (measured_band[k] == band) chosen = k;
        expect_true(chosen >= 0, $sformatf("band %0d chosen without a count of it", band));
        if (chosen >= 0) begin
            expected_count = measured_count[chosen];
            expect_true(count == expected_count,
                        $sformatf("COUNT %0d, the chosen band counted %0d", count, expected_count));
            expect_true(no_fit == (expected_count < 58 || expected_count > 70),
                        $sformatf("no_fit %0b with count %0d", no_fit, expected_count));
        end

        // against the oscillator itself: the nearest band, and whether it fits
        best = 0;
        best_error = 1.0e9;
        for (int b = 0; b < 32; b++) begin
            error = (64.0 * ratio(b) > 64.0) ? 64.0 * ratio(b) - 64.0 : 64.0 - 64.0 * ratio(b);
            if (error < best_error) begin
                best_error = error;
                best = b;
            end
        end
        expect_true(band == best, $sformatf("band %0d, nearest band %0d", band, best));
        expect_true(no_fit == (best_error > 6.0),
                    $sformatf("no_fit %0b, nearest band off by %0.2f", no_fit, best_error));
        $display("centre %6.2f: band %2d count %3d no_fit %0b (nearest %0d)", centre, band, count,
                 no_fit, best);
        go = 1'b0;
        repeat (4) @(posedge ref_clk);
    endtask

    initial begin
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // end bands and past them
        search_case(0.0);
        search_case(31.0);
        search_case(-3.5);
        search_case(34.5);
        search_case(0.3);
        search_case(30.6);
        search_case(-1.2);
        search_case(32.2);
        // inside
        search_case(12.3);
        search_case(15.7);
        search_case(16.2);
        search_case(7.3);

        // override: no count, the band as written
        measures = 0;
        use_override  = 1'b1;
        override_band = 5'd21;
        go = 1'b1;
        wait (done);
        @(posedge ref_clk);
        expect_true(band == 5'd21 && !no_fit && measures == 0, "override");
        go = 1'b0;

        $display("band_search_tb: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #100_000_000;
        $display("band_search_tb: timed out");
        $finish;
    end
endmodule
