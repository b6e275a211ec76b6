// ------------------------------------------------------------------------
// rowsieve_bist_cosim.sv  sequencer with one vector each way for d_cosim
// ------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim lists a vector's nodes from its most significant bit down. One
// background keeps the transistor run to 161 cycles a corner, where five take
// 801.
module rowsieve_bist_cosim (
    input  logic [17:0] in,
    output logic [23:0] out
);

    rowsieve_bist #(.BACKGROUNDS(1)) sequencer (
        .clk        (in[17]),
        .bist_start (in[16]),
        .q          (in[15:0]),
        .ten        (out[23]),
        .ta         (out[22:19]),
        .twe        (out[18]),
        .td         (out[17:2]),
        .bist_done  (out[1]),
        .bist_fail  (out[0])
    );

endmodule
