`timescale 1ns / 1ns

module tia_search_cosim (
    input  wire [16:0] d_in,
    output wire [14:0] d_out
);

    // the first node of each d_cosim vector is its msb
    wire       clk      = d_in[16];
    wire       rst_n    = d_in[15];
    wire       test     = d_in[14];
    wire       start    = d_in[13];
    wire       mode     = d_in[12];
    wire       comp     = d_in[11];
    wire [4:0] trim_set = d_in[10:6];
    wire [5:0] ofs_set  = d_in[5:0];

    wire [4:0] trim;
    wire [5:0] ofs;
    wire       done;
    wire       search;
    wire       hold1;
    wire       ofsphase;

    tia_search core (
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

    assign d_out = {trim, ofs, done, search, hold1, ofsphase};

endmodule
