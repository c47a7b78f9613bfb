`timescale 1ns / 1ps

module tia_search_tb;

    localparam real PERIOD = 25000.0;
    localparam logic [4:0] GAIN_FIRST = 5'b10000;
    localparam logic [5:0] OFFSET_FIRST = 6'b100000;

    // offset channel, in mV
    localparam real VREF = 700.0;
    localparam real OFFSET_STEP = 0.45;
    localparam real OFFSET_BOW = 0.001;
    localparam real HALF_STEP = OFFSET_STEP / 2.0;
    localparam real TAU = 3100.0;
    localparam real JUMP = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b1;
    logic       start = 1'b0;
    logic       mode = 1'b0;
    logic       comp = 1'b0;
    logic [4:0] trim_set = 5'd0;
    logic [5:0] ofs_set = 6'd0;
    wire  [4:0] trim;
    wire  [5:0] ofs;
    wire        done;
    wire        search;
    wire        hold1;
    wire        ofsphase;

    real target = 0.0;
    real vos = 0.0;
    bit  drawn = 1'b0;
    int  failures = 0;
    bit  armed = 1'b0;

    tia_search dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .start    (start),
        .mode     (mode),
        .comp     (comp),
        .trim_set (trim_set),
        .ofs_set  (ofs_set),
        .trim     (trim),
        .ofs      (ofs),
        .done     (done),
        .search   (search),
        .hold1    (hold1),
        .ofsphase (ofsphase)
    );

    always #(PERIOD / 2) clk = ~clk;

    // gain channel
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

    // offset channel
    // VOUT at zero input, settled. The half step of OFSPHASE lowers VOUT, so the kept code is the
    // one nearest VREF.
    function automatic real offset_out(input int code, input bit half);
        real shift = code - 32;
        return VREF + vos + OFFSET_STEP * shift + OFFSET_BOW * shift * shift - (half ? HALF_STEP : 0.0);
    endfunction

    function automatic int expected_offset();
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (offset_out(code, 1'b1) <= VREF)
                best = code;
        return best;
    endfunction

    // the part's offset that puts the threshold 'margin' mV above code's trial level
    function automatic real offset_for(input int code, input real margin);
        real shift = code - 32;
        return -(OFFSET_STEP * shift + OFFSET_BOW * shift * shift - HALF_STEP) - margin;
    endfunction

    // An offset step moves IN through Cf, so VOUT first jumps by eleven times the step and
    // then decays with R*Cf. The slowest corner's time constant is used.
    real     offset_level = VREF;
    real     unsettled = 0.0;
    realtime unsettled_from = 0.0;

    function automatic real settling_now();
        return unsettled * $exp(-($realtime - unsettled_from) / TAU);
    endfunction

    always @(ofs or ofsphase) begin
        real level;
        if ((^{ofs, ofsphase}) !== 1'bx) begin
            level = offset_out(ofs, ofsphase);
            unsettled = settling_now() + JUMP * (level - offset_level);
            unsettled_from = $realtime;
            offset_level = level;
        end
    end

    task automatic new_part(input real offset_mv);
        vos = offset_mv;
        offset_level = offset_out(ofs, ofsphase);
        unsettled = 0.0;
    endtask

    function automatic real vout();
        return offset_level + settling_now() + (drawn ? channel_out(trim) : 0.0);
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
            comp = vout() > cmp_ref;
    end

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
    // so the reduction is tested instead.
    function automatic bit outputs_unknown();
        return (^{trim, ofs, done, search, hold1, ofsphase}) === 1'bx;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    // unknown outputs
    always @(trim or ofs or done or search or hold1 or ofsphase) begin
        #0;
        if (armed && outputs_unknown())
            check(1'b0, $sformatf("unknown output trim=%b ofs=%b done=%b search=%b hold1=%b ofsphase=%b",
                                  trim, ofs, done, search, hold1, ofsphase));
    end

    // range 1 held during a gain search, and the offset phase only inside a search, checked once
    // the clearing of a search has settled
    always @(search or hold1 or ofsphase) begin
        #1;
        if (armed && search === 1'b1 && ofsphase === 1'b0)
            check(hold1 === 1'b1, "gain search with hold1 low");
        if (armed && ofsphase === 1'b1)
            check(search === 1'b1, "ofsphase high outside a search");
    end

    task automatic enter_reset();
        @(negedge clk);
        #(PERIOD / 8);
        test = 1'b1;
        start = 1'b0;
        rst_n = 1'b0;
        drawn = 1'b0;
        #1;
        check(trim === GAIN_FIRST, $sformatf("trim %b in reset with test high", trim));
        check(ofs === OFFSET_FIRST, $sformatf("ofs %b in reset with test high", ofs));
        check(done === 1'b0, "done high in reset");
        check(search === 1'b0, "search high in reset");
        check(ofsphase === 1'b0, "ofsphase high in reset");
        check(hold1 === 1'b1, "hold1 low in reset with test high");
    endtask

    // reset released with start already high, a quarter period after a falling edge
    task automatic release_with_start(input bit offset);
        @(negedge clk);
        #(PERIOD / 4);
        mode = offset;
        start = 1'b1;
        rst_n = 1'b1;
        #1;
        check(search === 1'b0, "search high before a clock edge");
        check(hold1 === 1'b1, "hold1 low before the search");
    endtask

    // the static pins with test low, for both codes, and the kept codes back when test returns
    task automatic static_pins(input logic [4:0] kept_trim, input logic [5:0] kept_ofs);
        test = 1'b0;
        #1;
        check(hold1 === 1'b0, "hold1 high with test low");
        check(search === 1'b0 && ofsphase === 1'b0, "search or ofsphase high with test low");
        for (int value = 0; value < 64; value++) begin
            ofs_set = value[5:0];
            trim_set = value[4:0];
            #10;
            check(trim === value[4:0], $sformatf("trim %b with test low, trim_set %b", trim, trim_set));
            check(ofs === {~ofs_set[5], ofs_set[4:0]},
                  $sformatf("ofs %b with test low, ofs_set %b", ofs, ofs_set));
        end
        ofs_set = 6'b000000;
        #10;
        check(ofs === 6'b100000, $sformatf("ofs %b with ofs_set all low", ofs));
        @(posedge clk);
        #1;
        check(trim === trim_set && ofs === 6'b100000, "a pin code moved after an edge with test low");
        test = 1'b1;
        #1;
        check(trim === kept_trim, "kept gain code lost while test was low");
        check(ofs === kept_ofs, "kept offset code lost while test was low");
    endtask

    // gain search from reset, offset code at mid-scale throughout
    task automatic run_search(input real level);
        int edges = 0;
        int expected = expected_code(level);
        logic [4:0] bit_under_test = GAIN_FIRST;
        logic [4:0] kept;

        enter_reset();
        new_part(0.0);
        drawn = 1'b1;
        target = VREF + level;
        release_with_start(1'b0);

        while (!done && edges < 8) begin
            @(posedge clk);
            #1;
            edges++;
            check(ofs === OFFSET_FIRST, $sformatf("ofs %b moved during a gain search", ofs));
            check(ofsphase === 1'b0, "ofsphase high during a gain search");
            if (!done) begin
                check(search === 1'b1, $sformatf("search low after edge %0d", edges));
                check((trim & bit_under_test) != 0,
                      $sformatf("trial %b lacks bit %b", trim, bit_under_test));
                check((trim & (bit_under_test - 5'd1)) == 0,
                      $sformatf("trial %b has bits below %b", trim, bit_under_test));
                bit_under_test = bit_under_test >> 1;
            end
        end

        check(edges == 6, $sformatf("gain search done after %0d edges, not 6", edges));
        check(search === 1'b0, "search high after done");
        check(hold1 === 1'b0, "hold1 high after done");
        check(trim === expected[4:0],
              $sformatf("target %.2f: code %0d, expected %0d", level, trim, expected));

        // kept code holds with start still high
        kept = trim;
        repeat (3) @(posedge clk);
        #1;
        check(trim === kept && done === 1'b1 && search === 1'b0, "state moved after done");
        check(hold1 === 1'b0, "hold1 back high after done");

        static_pins(kept, OFFSET_FIRST);
        check(hold1 === 1'b0, "hold1 high when test returned after done");
    endtask

    // offset search from reset, zero input, each trial held for two edges
    task automatic run_offset(input real offset_mv);
        int edges = 0;
        int expected;
        logic [5:0] bit_under_test;
        logic [5:0] trial = OFFSET_FIRST;
        logic [5:0] kept;

        enter_reset();
        new_part(offset_mv);
        expected = expected_offset();
        target = VREF;
        release_with_start(1'b1);

        while (!done && edges < 16) begin
            @(posedge clk);
            #1;
            edges++;
            check(trim === GAIN_FIRST, $sformatf("trim %b moved during an offset search", trim));
            if (!done) begin
                bit_under_test = OFFSET_FIRST >> ((edges - 1) / 2);
                check(search === 1'b1 && ofsphase === 1'b1,
                      $sformatf("search or ofsphase low after edge %0d", edges));
                check(hold1 === 1'b1, "hold1 low during the first offset search");
                check((ofs & bit_under_test) != 0,
                      $sformatf("trial %b lacks bit %b", ofs, bit_under_test));
                check((ofs & (bit_under_test - 6'd1)) == 0,
                      $sformatf("trial %b has bits below %b", ofs, bit_under_test));
                if (edges % 2 == 0)
                    check(ofs === trial, $sformatf("trial %b held for one edge only", trial));
                trial = ofs;
            end
        end

        check(edges == 13, $sformatf("offset search done after %0d edges, not 13", edges));
        check(search === 1'b0 && ofsphase === 1'b0, "search or ofsphase high after done");
        check(hold1 === 1'b1, "hold1 low after an offset search alone");
        check(ofs === expected[5:0],
              $sformatf("offset %.3f mV: code %0d, expected %0d", offset_mv, ofs, expected));

        kept = ofs;
        repeat (3) @(posedge clk);
        #1;
        check(ofs === kept && trim === GAIN_FIRST && done === 1'b1 && search === 1'b0,
              "state moved after the offset search");

        static_pins(GAIN_FIRST, kept);
        check(hold1 === 1'b1, "hold1 low when test returned after an offset search");
    endtask

    // edges until done, checking a search of the given kind runs to its right code, with
    // 'elapsed' edges of it already taken
    task automatic finish_search(input bit offset, input int expected, input string what, input int elapsed = 0);
        int edges = elapsed;
        int length = offset ? 13 : 6;
        do begin
            @(posedge clk);
            #1;
            edges++;
            if (!done)
                check(search === 1'b1 && ofsphase === offset,
                      $sformatf("%s: search %b ofsphase %b after edge %0d", what, search, ofsphase, edges));
        end while (!done && edges < 16);
        check(done === 1'b1, $sformatf("%s: no done", what));
        check(edges == length, $sformatf("%s: done after %0d edges, not %0d", what, edges, length));
        if (offset)
            check(ofs === expected[5:0], $sformatf("%s: offset code %0d, expected %0d", what, ofs, expected));
        else
            check(trim === expected[4:0], $sformatf("%s: gain code %0d, expected %0d", what, trim, expected));
    endtask

    // the tester's session: offset search, V0 read, gain search with the kept offset code,
    // both codes applied on the static pins
    task automatic session(input real offset_mv, input real level);
        int expected_ofs;
        int expected_trim = expected_code(level);
        logic [5:0] kept_ofs;
        real zero;
        int edges;

        enter_reset();
        new_part(offset_mv);
        expected_ofs = expected_offset();
        target = VREF;
        release_with_start(1'b1);
        finish_search(1'b1, expected_ofs, "session offset search");
        kept_ofs = ofs;
        check(hold1 === 1'b1, "hold1 low before the gain search");
        check(trim === GAIN_FIRST, "gain code moved by the offset search");

        // MODE set to gain with START still high starts nothing
        @(negedge clk);
        #(PERIOD / 4);
        mode = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check(search === 1'b0 && done === 1'b1, "a MODE change with START high started a search");
        check(ofs === kept_ofs && trim === GAIN_FIRST, "a MODE change moved a code");

        // DONE seen: START dropped, V0 read, 250 nA drawn, target set
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        check(search === 1'b0 && done === 1'b1 && ofs === kept_ofs, "state moved when START fell");
        zero = vout();
        check(expected_ofs == 0 || expected_ofs == 63 || (zero > VREF - 0.3 && zero <= VREF + HALF_STEP + 1e-6),
              $sformatf("V0 %.4f mV is not within half a step of VREF", zero));
        drawn = 1'b1;
        target = zero + level;
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        @(posedge clk);
        #1;
        edges = 1;
        check(search === 1'b1 && ofsphase === 1'b0 && done === 1'b0, "gain search not started by START");
        check(trim === GAIN_FIRST, "gain search does not start at its first trial");
        while (search === 1'b1 && edges < 8) begin
            check(ofs === kept_ofs, "kept offset code moved during the gain search");
            check(hold1 === 1'b1, "hold1 low during the gain search");
            @(posedge clk);
            #1;
            edges++;
        end
        check(done === 1'b1 && edges == 6, $sformatf("session gain search done %b after %0d edges", done, edges));
        check(trim === expected_trim[4:0],
              $sformatf("session gain code %0d, expected %0d", trim, expected_trim));
        check(ofs === kept_ofs, "kept offset code lost after the gain search");
        check(hold1 === 1'b0, "hold1 high after the gain search");

        // both codes on the static pins
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        drawn = 1'b0;
        trim_set = trim;
        ofs_set = {~kept_ofs[5], kept_ofs[4:0]};
        test = 1'b0;
        #1;
        check(trim === expected_trim[4:0] && ofs === kept_ofs, "static pins do not give the kept codes");
        repeat (2) @(posedge clk);
        #1;
        check(trim === expected_trim[4:0] && ofs === kept_ofs, "static codes moved with test low");
        test = 1'b1;
    endtask

    // test low for 200 ns at offset ns from the falling edge after 'edges' rising edges of a
    // search; the restart runs in the mode that is set during the glitch
    task automatic glitch_search(input bit offset, input int code, input int edges, input real offset_ns,
                                 input bit restart_offset);
        logic [5:0] cut_ofs;
        int expected;

        enter_reset();
        if (offset) begin
            new_part(offset_for(code, 0.05));
            target = VREF;
        end else begin
            new_part(0.0);
            drawn = 1'b1;
            target = VREF + channel_out(code) + 5.0;
        end
        release_with_start(offset);
        repeat (edges) @(posedge clk);
        #(PERIOD / 2 + offset_ns);
        cut_ofs = ofs;
        test = 1'b0;
        #1;
        check(search === 1'b0 && ofsphase === 1'b0, "search or ofsphase high during a test glitch");
        check(hold1 === 1'b0, "hold1 high during a test glitch");
        check(done === 1'b0, "done high during a test glitch");
        mode = restart_offset;
        if (restart_offset) begin
            drawn = 1'b0;
            target = VREF;
            new_part(offset_for(code % 64, -0.05));
            expected = expected_offset();
        end else begin
            // the gain search after a cut offset search runs on the offset code the cut left
            drawn = 1'b1;
            target = offset_out(cut_ofs, 1'b0) + channel_out(code % 32) + 5.0;
            expected = code % 32;
        end
        #199;
        test = 1'b1;
        #1;
        check(done === 1'b0, $sformatf("done high after a glitch after edge %0d", edges));
        check(hold1 === 1'b1, "hold1 low after a test glitch");
        finish_search(restart_offset, expected, $sformatf("restart after a glitch after edge %0d", edges));
        drawn = 1'b0;
    endtask

    // MODE changed in the middle of a search, which finishes in its own mode
    task automatic mode_mid_search(input bit offset, input int code, input int edges);
        enter_reset();
        if (offset) begin
            new_part(offset_for(code, 0.05));
            target = VREF;
        end else begin
            new_part(0.0);
            drawn = 1'b1;
            target = VREF + channel_out(code) + 5.0;
        end
        release_with_start(offset);
        repeat (edges) @(posedge clk);
        #(PERIOD / 4);
        mode = ~offset;
        finish_search(offset, code, $sformatf("MODE changed after edge %0d", edges), edges);
        if (offset)
            check(trim === GAIN_FIRST, "gain code moved by an offset search with MODE changed");
        else
            check(ofs === OFFSET_FIRST, "offset code moved by a gain search with MODE changed");
        repeat (4) @(posedge clk);
        #1;
        check(search === 1'b0 && done === 1'b1, "the changed MODE started a search with START held");
    endtask

    initial begin
        logic [5:0] kept_ofs;
        logic [4:0] kept_trim;

        $timeformat(-9, 0, " ns", 12);

        // reset from power-up, before any clock edge
        #100;
        rst_n = 1'b0;
        #1;
        check(!outputs_unknown(), "unknown output after asynchronous reset");
        check(trim === GAIN_FIRST && ofs === OFFSET_FIRST && done === 1'b0 && search === 1'b0 &&
              ofsphase === 1'b0, "wrong reset values");
        armed = 1'b1;
        test = 1'b0;
        trim_set = 5'b01010;
        ofs_set = 6'b000000;
        #1;
        check(trim === 5'b01010, "trim does not follow trim_set in reset with test low");
        check(ofs === 6'b100000, "ofs_set all low is not mid-scale in reset with test low");
        ofs_set = 6'b100000;
        #1;
        check(ofs === 6'b000000, "ofs_set msb is not inverted in reset with test low");
        check(hold1 === 1'b0, "hold1 high in reset with test low");
        test = 1'b1;
        #1;
        check(hold1 === 1'b1, "hold1 does not follow test rising in reset");
        test = 1'b0;

        // gain search, every code from below 0 to above 31
        run_search(channel_out(0) - 20.0);
        for (int code = 0; code < 32; code++) begin
            run_search(channel_out(code));
            run_search(channel_out(code) + 10.0);
            if (code > 0)
                run_search(channel_out(code) - 10.0);
        end
        run_search(channel_out(31) + 100.0);

        // offset search, every code from both sides and beyond both ends
        run_offset(offset_for(0, -5.0));
        for (int code = 0; code < 64; code++) begin
            run_offset(offset_for(code, 0.05));
            run_offset(offset_for(code, -0.05));
        end
        run_offset(offset_for(63, 5.0));

        // whole sessions, end codes included
        session(offset_for(32, 0.05), channel_out(13) + 5.0);
        session(offset_for(0, -3.0), channel_out(31) + 50.0);
        session(offset_for(63, 3.0), channel_out(0) - 20.0);
        session(offset_for(0, 0.05), channel_out(0) + 5.0);
        session(offset_for(63, 0.05), channel_out(31) + 5.0);
        session(offset_for(1, -0.05), channel_out(30) + 5.0);
        session(offset_for(62, 0.05), channel_out(1) + 5.0);
        session(offset_for(17, 0.05), channel_out(22) - 5.0);

        // reset in the middle of each search, between edges
        target = VREF;
        enter_reset();
        new_part(offset_for(45, 0.05));
        release_with_start(1'b1);
        repeat (7) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(trim === GAIN_FIRST && ofs === OFFSET_FIRST && done === 1'b0 && search === 1'b0 &&
              ofsphase === 1'b0, "reset during an offset search");
        run_offset(offset_for(45, 0.05));
        enter_reset();
        new_part(0.0);
        drawn = 1'b1;
        target = VREF + channel_out(20) + 5.0;
        release_with_start(1'b0);
        repeat (3) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(trim === GAIN_FIRST && ofs === OFFSET_FIRST && done === 1'b0 && search === 1'b0,
              "reset during a gain search");
        run_search(channel_out(20) + 5.0);

        // reset after both searches clears both codes and both done flags
        session(offset_for(9, 0.05), channel_out(24) + 5.0);
        rst_n = 1'b0;
        #1;
        check(trim === GAIN_FIRST && ofs === OFFSET_FIRST && done === 1'b0 && search === 1'b0 &&
              hold1 === 1'b1, "reset after both searches");
        rst_n = 1'b1;

        // test low between edges hands both codes back to the pins and ends the search
        enter_reset();
        new_part(0.0);
        drawn = 1'b1;
        target = VREF + channel_out(9) + 5.0;
        release_with_start(1'b0);
        repeat (2) @(posedge clk);
        #(PERIOD / 8);
        trim_set = 5'b00111;
        ofs_set = 6'b000101;
        test = 1'b0;
        #1;
        check(search === 1'b0, "search high with test low");
        check(trim === 5'b00111 && ofs === 6'b100101, "codes not from the pins with test low during a search");
        test = 1'b1;
        #1;
        check(search === 1'b0, "search resumed without a clock edge after test returned");
        finish_search(1'b0, 9, "gain search cut between edges");

        // test glitches of 200 ns, each of which must end the search and let a new one finish:
        // across the falling edge, just before it, and in the last decision's cycle
        glitch_search(1'b0, 12, 2, -100.0, 1'b0);
        glitch_search(1'b0, 12, 2, -300.0, 1'b0);
        glitch_search(1'b0, 25, 1, -100.0, 1'b0);
        glitch_search(1'b0, 25, 4, -100.0, 1'b0);
        glitch_search(1'b0, 25, 5, -100.0, 1'b0);
        glitch_search(1'b0, 3, 5, -300.0, 1'b0);
        glitch_search(1'b0, 30, 5, 2000.0, 1'b0);

        // the same in the offset search, on the first and second edge of a trial
        glitch_search(1'b1, 40, 1, -100.0, 1'b1);
        glitch_search(1'b1, 40, 2, -100.0, 1'b1);
        glitch_search(1'b1, 21, 3, -300.0, 1'b1);
        glitch_search(1'b1, 21, 6, -100.0, 1'b1);
        glitch_search(1'b1, 58, 11, -100.0, 1'b1);
        glitch_search(1'b1, 5, 12, -100.0, 1'b1);
        glitch_search(1'b1, 5, 12, 2000.0, 1'b1);

        // a restart reads MODE again
        glitch_search(1'b1, 44, 4, -100.0, 1'b0);
        glitch_search(1'b0, 7, 3, -100.0, 1'b1);

        // MODE changed in the middle of a search
        mode_mid_search(1'b1, 27, 4);
        mode_mid_search(1'b1, 50, 11);
        mode_mid_search(1'b0, 18, 2);
        mode_mid_search(1'b0, 6, 5);

        // START dropped and raised again before DONE does not start another search
        target = VREF;
        enter_reset();
        new_part(offset_for(36, 0.05));
        release_with_start(1'b1);
        repeat (5) @(posedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        finish_search(1'b1, 36, "START dropped and raised during the offset search", 6);
        repeat (6) @(posedge clk);
        #1;
        check(search === 1'b0 && done === 1'b1 && ofs === 6'd36, "START raised before DONE started a search");

        // START raised again after DONE reruns the offset search, keeping the gain code
        kept_ofs = ofs;
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        @(posedge clk);
        #(PERIOD / 4);
        new_part(offset_for(20, 0.05));
        start = 1'b1;
        @(posedge clk);
        #1;
        check(search === 1'b1 && ofsphase === 1'b1 && done === 1'b0, "offset search not rerun after DONE");
        check(ofs === OFFSET_FIRST, "rerun offset search not at its first trial");
        finish_search(1'b1, 20, "offset search rerun", 1);
        check(trim === GAIN_FIRST, "gain code moved by the rerun offset search");

        // a gain search after both, rerun: range 1 held again and the offset code kept
        kept_ofs = ofs;
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        mode = 1'b0;
        drawn = 1'b1;
        target = offset_out(kept_ofs, 1'b0) + channel_out(11) + 5.0;
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        finish_search(1'b0, 11, "gain search after two offset searches");
        kept_trim = trim;
        check(hold1 === 1'b0, "hold1 high after the gain search");
        @(negedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        target = offset_out(kept_ofs, 1'b0) + channel_out(27) + 5.0;
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        @(posedge clk);
        #1;
        check(search === 1'b1 && done === 1'b0 && hold1 === 1'b1, "gain rerun without range 1 held");
        finish_search(1'b0, 27, "gain search rerun", 1);
        check(ofs === kept_ofs, "offset code moved by the gain rerun");

        // a START pulse between two edges is not seen
        @(negedge clk);
        start = 1'b0;
        #(PERIOD / 4);
        start = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(search === 1'b0 && done === 1'b1 && trim === 5'd27, "a START pulse between edges started a search");
        drawn = 1'b0;

        // start ignored with test low
        enter_reset();
        test = 1'b0;
        start = 1'b1;
        rst_n = 1'b1;
        repeat (16) @(posedge clk);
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
        #(PERIOD * 40000);
        $display("failures = %0d", failures + 1);
        $fatal(1, "tia_search_tb watchdog");
    end

endmodule
