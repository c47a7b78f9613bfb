module tia_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       start,
    input  logic       mode,
    input  logic       comp,
    input  logic [4:0] trim_set,
    input  logic [5:0] ofs_set,
    output logic [4:0] trim,
    output logic [5:0] ofs,
    output logic       done,
    output logic       search,
    output logic       hold1,
    output logic       ofsphase
);

    localparam logic [4:0] GAIN_FIRST   = 5'b10000;
    localparam logic [5:0] OFFSET_FIRST = 6'b100000;

    // kept codes and flags
    logic [4:0] gain_code;
    logic [5:0] offset_code;
    logic       gain_done;
    logic       offset_done;
    logic       offset_latest;
    logic       ready;

    // search state
    logic [5:0] probe;
    logic       gain_busy;
    logic       offset_busy;
    logic       settled;

    logic       search_clear_n;
    logic       launch;
    logic       decide;
    logic       finish;

    // TEST low ends a search at once, wherever it falls in a cycle, because tia_mux grounds
    // CMP_REF at the same moment. A search that was cut restarts at the next edge while START
    // is high, so the first decision after TEST returns comes half a period later.
    assign search_clear_n = rst_n & test;

    // An offset step settles through R*Cf, which takes more than half a period at ss_cold, so
    // each offset trial is held for two periods and only the second decision on it is kept.
    assign launch = ready & start & ~gain_busy & ~offset_busy;
    assign decide = gain_busy | (offset_busy & settled);
    assign finish = decide & probe[0];

    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            probe       <= '0;
            gain_busy   <= 1'b0;
            offset_busy <= 1'b0;
            settled     <= 1'b0;
        end else if (launch) begin
            probe       <= mode ? OFFSET_FIRST : {1'b0, GAIN_FIRST};
            gain_busy   <= ~mode;
            offset_busy <= mode;
            settled     <= 1'b0;
        end else begin
            settled <= offset_busy & ~settled;
            if (decide) begin
                probe <= probe >> 1;
                if (probe[0]) begin
                    gain_busy   <= 1'b0;
                    offset_busy <= 1'b0;
                end
            end
        end
    end

    // decisions, msb first
    // A search takes its mode at its start and clears only its own code and done flag, so
    // the other search's kept code survives. START must be seen low after DONE to arm the
    // next search, and reset arms it so that START already high counts as a rising start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_code     <= GAIN_FIRST;
            offset_code   <= OFFSET_FIRST;
            gain_done     <= 1'b0;
            offset_done   <= 1'b0;
            offset_latest <= 1'b0;
            ready         <= 1'b1;
        end else if (test) begin
            if (launch) begin
                offset_latest <= mode;
                if (mode) begin
                    offset_code <= OFFSET_FIRST;
                    offset_done <= 1'b0;
                end else begin
                    gain_code <= GAIN_FIRST;
                    gain_done <= 1'b0;
                end
            end

            if (gain_busy)
                gain_code <= (comp ? gain_code & ~probe[4:0] : gain_code) | (probe[4:0] >> 1);
            if (offset_busy && settled)
                offset_code <= (comp ? offset_code & ~probe : offset_code) | (probe >> 1);

            if (finish) begin
                ready <= 1'b0;
                if (gain_busy)
                    gain_done <= 1'b1;
                else
                    offset_done <= 1'b1;
            end else if (!start) begin
                ready <= 1'b1;
            end
        end
    end

    // outputs
    // OFS_SET all low means mid-scale, so its msb is inverted
    assign trim     = test ? gain_code : trim_set;
    assign ofs      = test ? offset_code : {~ofs_set[5], ofs_set[4:0]};
    assign search   = gain_busy | offset_busy;
    assign ofsphase = offset_busy;
    assign done     = offset_latest ? offset_done : gain_done;

    // range 1 held from TEST rising until the gain search is done, whatever RANGE does
    assign hold1    = test & ~gain_done;

endmodule
