`timescale 1ns / 1ps

module tia_search_tb;

    localparam real PERIOD = 25000.0;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b1;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic [4:0] trim_set = 5'd0;
    wire  [4:0] trim;
    wire        done;
    wire        search;
    wire        hold1;

    real target;
    int  failures = 0;
    bit  armed = 1'b0;

    tia_search dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .start    (start),
        .comp     (comp),
        .trim_set (trim_set),
        .trim     (trim),
        .done     (done),
        .search   (search),
        .hold1    (hold1)
    );

    always #(PERIOD / 2) clk = ~clk;

    // channel model
    // The output rises with the code and bows slightly, so the search is not
    // checked against a straight line only.
    function automatic real channel_out(input int code);
        return 1400.0 + 43.5 * code + 0.3 * code * code;
    endfunction

    function automatic int expected_code(input real level);
        int best = 0;
        for (int code = 0; code < 32; code++)
            if (channel_out(code) <= level)
                best = code;
        return best;
    endfunction

    // CMP_REF as tia_mux gives it: grounded while test is low, back at the target 200 ns after
    // test returns
    real cmp_ref = 0.0;
    always @(test or target) begin
        if (!test)
            cmp_ref = 0.0;
        else
            #200 if (test) cmp_ref = target;
    end

    // strongarm: decides when clk is low and search (its EN) is high, from either edge,
    // holds through clk high, and is forced low by EN low
    always @(negedge clk or posedge search or negedge search) begin
        if (!search)
            comp = 1'b0;
        else if (!clk)
            comp = channel_out(trim) > cmp_ref;
    end

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
    // so the reduction is tested instead.
    function automatic bit outputs_unknown();
        return (^{trim, done, search, hold1}) === 1'bx;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    // unknown outputs
    always @(trim or done or search or hold1) begin
        #0;
        if (armed && outputs_unknown())
            check(1'b0, $sformatf("unknown output trim=%b done=%b search=%b hold1=%b", trim, done, search, hold1));
    end

    // range 1 held whenever a search runs, checked once the clearing of a search has settled
    always @(search or hold1) begin
        #1;
        if (armed && search === 1'b1)
            check(hold1 === 1'b1, "search high with hold1 low");
    end

    task automatic enter_reset();
        @(negedge clk);
        #(PERIOD / 8);
        test = 1'b1;
        start = 1'b0;
        rst_n = 1'b0;
        #1;
        check(trim === FIRST_TRIAL, $sformatf("trim %b in reset with test high", trim));
        check(done === 1'b0, "done high in reset");
        check(search === 1'b0, "search high in reset");
        check(hold1 === 1'b1, "hold1 low in reset with test high");
    endtask

    task automatic run_search(input real level);
        int edges = 0;
        int expected = expected_code(level);
        logic [4:0] bit_under_test = FIRST_TRIAL;
        logic [4:0] kept;

        target = level;
        enter_reset();
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        rst_n = 1'b1;
        #1;
        check(search === 1'b0, "search high before a clock edge");
        check(hold1 === 1'b1, "hold1 low before the search");

        while (!done && edges < 8) begin
            @(posedge clk);
            #1;
            edges++;
            if (!done) begin
                check(search === 1'b1, $sformatf("search low after edge %0d", edges));
                check((trim & bit_under_test) != 0,
                      $sformatf("trial %b lacks bit %b", trim, bit_under_test));
                check((trim & (bit_under_test - 5'd1)) == 0,
                      $sformatf("trial %b has bits below %b", trim, bit_under_test));
                bit_under_test = bit_under_test >> 1;
            end
        end

        check(edges == 6, $sformatf("done after %0d edges, not 6", edges));
        check(search === 1'b0, "search high after done");
        check(hold1 === 1'b0, "hold1 high after done");
        check(trim === expected[4:0],
              $sformatf("target %.2f: code %0d, expected %0d", level, trim, expected));

        // kept code holds
        kept = trim;
        repeat (3) @(posedge clk);
        #1;
        check(trim === kept && done === 1'b1 && search === 1'b0, "state moved after done");
        check(hold1 === 1'b0, "hold1 back high after done");

        // product path
        test = 1'b0;
        #1;
        check(hold1 === 1'b0, "hold1 high with test low");
        for (int value = 0; value < 32; value++) begin
            trim_set = value[4:0];
            #10;
            check(trim === value[4:0], $sformatf("trim %b with test low, trim_set %b", trim, trim_set));
        end
        @(posedge clk);
        #1;
        check(trim === trim_set, "trim left trim_set after an edge with test low");
        test = 1'b1;
        #1;
        check(trim === kept, "kept code lost while test was low");
        check(hold1 === 1'b0, "hold1 high when test returned after done");
    endtask

    // a new search with start still high, from the next edge, to its right code
    task automatic finish_restarted(input int expected);
        int edges = 0;
        while (!done && edges < 10) begin
            @(posedge clk);
            #1;
            edges++;
        end
        check(done === 1'b1, "no done after a search cut by test");
        check(edges == 6, $sformatf("restarted search done after %0d edges, not 6", edges));
        check(trim === expected[4:0], $sformatf("restarted search found %0d, expected %0d", trim, expected));
    endtask

    // test low for 200 ns, starting at offset ns from the falling edge of decision cycle
    // 'decision' (1 to 5)
    task automatic glitch_search(input int code, input int decision, input real offset);
        target = channel_out(code) + 5.0;
        enter_reset();
        @(negedge clk);
        start = 1'b1;
        rst_n = 1'b1;
        repeat (decision) @(posedge clk);
        #(PERIOD / 2 + offset);
        test = 1'b0;
        #1;
        check(search === 1'b0, "search high during a test glitch");
        check(hold1 === 1'b0, "hold1 high during a test glitch");
        #199;
        test = 1'b1;
        #1;
        check(done === 1'b0, $sformatf("done high after a glitch in decision %0d", decision));
        check(hold1 === 1'b1, "hold1 low after a test glitch");
        finish_restarted(code);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);

        // reset from power-up, before any clock edge
        #100;
        rst_n = 1'b0;
        #1;
        check(!outputs_unknown(), "unknown output after asynchronous reset");
        check(trim === FIRST_TRIAL && done === 1'b0 && search === 1'b0, "wrong reset values");
        armed = 1'b1;
        test = 1'b0;
        trim_set = 5'b01010;
        #1;
        check(trim === 5'b01010, "trim does not follow trim_set in reset with test low");
        check(hold1 === 1'b0, "hold1 high in reset with test low");
        test = 1'b1;
        #1;
        check(hold1 === 1'b1, "hold1 does not follow test rising in reset");
        test = 1'b0;

        // every code from below 0 to above 31
        run_search(channel_out(0) - 20.0);
        for (int code = 0; code < 32; code++) begin
            run_search(channel_out(code));
            run_search(channel_out(code) + 10.0);
            if (code > 0)
                run_search(channel_out(code) - 10.0);
        end
        run_search(channel_out(31) + 100.0);

        // reset in the middle of a search, between edges
        target = channel_out(20) + 5.0;
        enter_reset();
        @(negedge clk);
        start = 1'b1;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(trim === FIRST_TRIAL && done === 1'b0 && search === 1'b0, "reset during a search");
        run_search(channel_out(20) + 5.0);

        // test low between edges hands trim back and ends the search
        target = channel_out(9) + 5.0;
        enter_reset();
        @(negedge clk);
        start = 1'b1;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD / 8);
        trim_set = 5'b00111;
        test = 1'b0;
        #1;
        check(search === 1'b0, "search high with test low");
        check(trim === 5'b00111, "trim not trim_set with test low during a search");
        test = 1'b1;
        #1;
        check(search === 1'b0, "search resumed without a clock edge after test returned");
        finish_restarted(9);

        // test glitches of 200 ns, each of which must end the search and let a new one finish:
        // across the falling edge, just before it, and in the last decision's cycle
        glitch_search(12, 2, -100.0);
        glitch_search(12, 2, -300.0);
        glitch_search(25, 1, -100.0);
        glitch_search(25, 4, -100.0);
        glitch_search(25, 5, -100.0);
        glitch_search(3, 5, -300.0);
        glitch_search(30, 5, 2000.0);

        // start ignored with test low
        enter_reset();
        test = 1'b0;
        start = 1'b1;
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        check(done === 1'b0 && search === 1'b0, "search ran with test low");
        check(hold1 === 1'b0, "hold1 high with test low");
        test = 1'b1;
        #1;
        check(hold1 === 1'b1, "hold1 low when test rose before a search");

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "tia_search_tb failed");
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * 20000);
        $display("failures = %0d", failures + 1);
        $fatal(1, "tia_search_tb watchdog");
    end

endmodule
