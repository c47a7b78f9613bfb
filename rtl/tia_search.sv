module tia_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       start,
    input  logic       comp,
    input  logic [4:0] trim_set,
    output logic [4:0] trim,
    output logic       done,
    output logic       search
);

    localparam logic [4:0] FIRST_TRIAL = 5'b10000;

    logic [4:0] code;
    logic [4:0] probe;
    logic       busy;
    logic       finished;

    // one decision per edge, msb first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= FIRST_TRIAL;
            probe    <= FIRST_TRIAL;
            busy     <= 1'b0;
            finished <= 1'b0;
        end else if (test) begin
            if (busy) begin
                code  <= (comp ? code & ~probe : code) | (probe >> 1);
                probe <= probe >> 1;
                if (probe[0]) begin
                    busy     <= 1'b0;
                    finished <= 1'b1;
                end
            end else if (start && !finished) begin
                code  <= FIRST_TRIAL;
                probe <= FIRST_TRIAL;
                busy  <= 1'b1;
            end
        end
    end

    // outputs
    assign trim   = test ? code : trim_set;
    assign search = busy & test;
    assign done   = finished;

endmodule
