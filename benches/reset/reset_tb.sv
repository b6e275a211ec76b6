// ------------------------------------------------------------------------
// reset_tb.sv  unknown outputs after one cycle of bist_start low
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic        clk;
    logic        bist_start;
    logic [15:0] q;
    logic        ten;
    logic [3:0]  ta;
    logic        twe;
    logic [15:0] td;
    logic        bist_done;
    logic        bist_fail;

    rowsieve_bist dut (
        .clk        (clk),
        .bist_start (bist_start),
        .q          (q),
        .ten        (ten),
        .ta         (ta),
        .twe        (twe),
        .td         (td),
        .bist_done  (bist_done),
        .bist_fail  (bist_fail)
    );

    logic [23:0] outputs;
    int          unknown;

    assign outputs = {ten, ta, twe, td, bist_done, bist_fail};

    // Every flop starts unknown and q stays unknown, as before the macro's
    // first read.
    initial begin
        clk        = 1'b0;
        bist_start = 1'b0;
        q          = 'x;

        #10 clk = 1'b1;
        #10 clk = 1'b0;
        #5;

        unknown = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
