module tia_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       start,
    input  logic       comp,
    input  logic [4:0] trim_set,
    output logic [4:0] trim,
    output logic       done,
    output logic       search,
    output logic       hold1
);

    localparam logic [4:0] FIRST_TRIAL = 5'b10000;

    logic [4:0] code;
    logic [4:0] probe;
    logic       busy;
    logic       finished;
    logic       search_clear_n;

    // TEST low ends a search at once, wherever it falls in a cycle, because tia_mux grounds
    // CMP_REF at the same moment. A search that was cut restarts at the next edge while START
    // is high, so the first decision after TEST returns comes half a period later.
    assign search_clear_n = rst_n & test;

    // search state
    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            probe <= FIRST_TRIAL;
            busy  <= 1'b0;
        end else if (busy) begin
            probe <= probe >> 1;
            if (probe[0])
                busy <= 1'b0;
        end else if (start && !finished) begin
            probe <= FIRST_TRIAL;
            busy  <= 1'b1;
        end
    end

    // one decision per edge, msb first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= FIRST_TRIAL;
            finished <= 1'b0;
        end else if (test) begin
            if (busy) begin
                code <= (comp ? code & ~probe : code) | (probe >> 1);
                if (probe[0])
                    finished <= 1'b1;
            end else if (start && !finished) begin
                code <= FIRST_TRIAL;
            end
        end
    end

    // outputs
    assign trim   = test ? code : trim_set;
    assign search = busy;
    assign done   = finished;

    // range 1 held from TEST rising until the search is done, whatever RANGE does
    assign hold1  = test & ~finished;

endmodule
