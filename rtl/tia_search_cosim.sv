`timescale 1ns / 1ns

module tia_search_cosim (
    input  wire [9:0] d_in,
    output wire [7:0] d_out
);

    // the first node of each d_cosim vector is its msb
    wire       clk      = d_in[9];
    wire       rst_n    = d_in[8];
    wire       test     = d_in[7];
    wire       start    = d_in[6];
    wire       comp     = d_in[5];
    wire [4:0] trim_set = d_in[4:0];

    wire [4:0] trim;
    wire       done;
    wire       search;
    wire       hold1;

    tia_search core (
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

    assign d_out = {trim, done, search, hold1};

endmodule
