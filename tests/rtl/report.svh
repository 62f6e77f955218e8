    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input int bad, input string detail);
        if (bad == 0) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask
