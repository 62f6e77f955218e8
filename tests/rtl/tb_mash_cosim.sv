`timescale 1ps / 1ps

module tb_mash_cosim;

    // Same timeline as the d_cosim smoke deck: edges at 5 ns + k x 10 ns,
    // a 400 ns segment a mode, samples mid-cycle.
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode = 2'b00;
    logic [3:0] ratio;

    pll_mash_cosim wrapper (.ctl({clk, rst_n, mode}), .ratio(ratio));

    initial begin
        #5000;
        forever begin
            clk = 1'b1;
            #5000;
            clk = 1'b0;
            #5000;
        end
    end

    int passed = 0;
    int failed = 0;

    // Rows 0 to 2 from a plain model of the MASH and ramp, outside this RTL.
    // Row 3 from a free-running spread-on run of pll_mash, edges 1136 to 1165.
    int expect_seq[4][30] = '{
        '{25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25,
          25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25},
        '{25, 25, 25, 25, 25, 25, 25, 25, 24, 25, 24, 24, 24, 25, 25,
          23, 24, 26, 22, 27, 22, 26, 23, 24, 26, 24, 23, 25, 24, 25},
        '{25, 25, 25, 25, 25, 25, 25, 25, 24, 27, 24, 25, 25, 25, 25,
          25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25, 25},
        '{26, 22, 28, 23, 26, 24, 25, 26, 24, 25, 25, 24, 27, 23, 26,
          24, 26, 24, 26, 23, 27, 24, 24, 26, 25, 25, 24, 26, 24, 25}
    };
    string names[4] = '{"off", "frac", "spread", "preload"};

    initial begin
        int    segment, k, bad, value;
        string line;

        for (segment = 0; segment < 4; segment++) begin
            #500 mode = 2'(segment);
            #500 rst_n = 1'b0;
            #2000 rst_n = 1'b1;
            #7000;
            line = "";
            bad = 0;
            for (k = 0; k < 30; k++) begin
                value = 16 + int'(ratio);
                line = {line, $sformatf(" %0d", value)};
                if (value != expect_seq[segment][k])
                    bad++;
                #10000;
            end
            $display("seq_%s =%s", names[segment], line);
            if (bad == 0) begin
                passed++;
                $display("PASS mode %0d %s", segment, names[segment]);
            end else begin
                failed++;
                $display("FAIL mode %0d %s: %0d ratios off", segment, names[segment], bad);
            end
            #(400000 - 310000);
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_mash_cosim bench failed");
        $finish;
    end

endmodule
