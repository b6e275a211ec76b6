// ------------------------------------------------------------------------
// bist_top.sv  rowsieve_bist with the macro's pins for cocotb
// ------------------------------------------------------------------------

module bist_top #(
    parameter int BACKGROUNDS = 5
) (
    input  logic        clk,
    input  logic        bist_start,
    input  logic [3:0]  addr,
    input  logic        we,
    input  logic [15:0] din,
    input  logic [15:0] dout,
    output logic        ten,
    output logic [3:0]  ta,
    output logic        twe,
    output logic [15:0] td,
    output logic        bist_done,
    output logic        bist_fail
);

    // addr, we and din reach only the macro model, which reads them here
    rowsieve_bist #(.BACKGROUNDS(BACKGROUNDS)) bist (
        .clk        (clk),
        .bist_start (bist_start),
        .q          (dout),
        .ten        (ten),
        .ta         (ta),
        .twe        (twe),
        .td         (td),
        .bist_done  (bist_done),
        .bist_fail  (bist_fail)
    );

endmodule
