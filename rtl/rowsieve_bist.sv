// ------------------------------------------------------------------------
// rowsieve_bist.sv  March C- self-test sequencer
// ------------------------------------------------------------------------

module rowsieve_bist (
    input  logic        clk,
    input  logic        bist_start,
    input  logic [15:0] q,
    output logic        ten,
    output logic [3:0]  ta,
    output logic        twe,
    output logic [15:0] td,
    output logic        bist_done,
    output logic        bist_fail
);

    // ------------------------------------------------------------------------
    // States and elements
    // ------------------------------------------------------------------------

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] RUN   = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;
    localparam logic [1:0] DONE  = 2'd3;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic [1:0] state;
    logic [2:0] element;
    logic       phase;

    logic       check;
    logic       expected_one;
    logic       miscompare;
    logic       error;

    // ------------------------------------------------------------------------
    // Next operation
    // ------------------------------------------------------------------------

    // Elements 0 to 5 are up(w0), up(r0,w1), up(r1,w0), down(r0,w1),
    // down(r1,w0) and up(r0). On a read, td carries the expected word.

    logic       descending;
    logic       two_operations;
    logic       address_end;
    logic       last_operation;
    logic [2:0] next_element;
    logic       next_phase;
    logic [3:0] next_address;
    logic       next_write;
    logic       next_one;

    always_comb begin
        descending     = (element == 3'd3) || (element == 3'd4);
        two_operations = (element != 3'd0) && (element != LAST_ELEMENT);
        address_end    = descending ? (ta == 4'd0) : (ta == 4'd15);
        last_operation = (element == LAST_ELEMENT) && address_end;

        // step
        next_element = element;
        next_phase   = 1'b0;
        next_address = ta;
        if (two_operations && !phase) begin
            next_phase = 1'b1;
        end else if (!address_end) begin
            next_address = descending ? ta - 4'd1 : ta + 4'd1;
        end else begin
            next_element = element + 3'd1;
            next_address = (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
        end

        // operation and word
        next_write = (next_element == 3'd0) || next_phase;
        if (next_write)
            next_one = (next_element == 3'd1) || (next_element == 3'd3);
        else
            next_one = (next_element == 3'd2) || (next_element == 3'd4);
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // bist_start low is the synchronous reset, because the sequencer has no
    // reset pin. ten stays a plain flop output to keep bist_start out of the
    // macro's setup window.

    always_ff @(posedge clk) begin
        if (!bist_start) begin
            state        <= IDLE;
            element      <= 3'd0;
            phase        <= 1'b0;
            ten          <= 1'b0;
            ta           <= 4'd0;
            twe          <= 1'b0;
            td           <= 16'h0000;
            check        <= 1'b0;
            expected_one <= 1'b0;
            error        <= 1'b0;
            bist_done    <= 1'b0;
            bist_fail    <= 1'b0;
        end else begin
            check <= 1'b0;

            case (state)
                IDLE: begin
                    state   <= RUN;
                    element <= 3'd0;
                    phase   <= 1'b0;
                    ten     <= 1'b1;
                    ta      <= 4'd0;
                    twe     <= 1'b1;
                    td      <= 16'h0000;
                    error   <= 1'b0;
                end

                // the macro takes the operation on the outputs at this edge
                RUN: begin
                    check        <= !twe;
                    expected_one <= td[0];
                    error        <= error | miscompare;

                    if (last_operation) begin
                        state <= DRAIN;
                        twe   <= 1'b0;
                    end else begin
                        element <= next_element;
                        phase   <= next_phase;
                        ta      <= next_address;
                        twe     <= next_write;
                        td      <= {16{next_one}};
                    end
                end

                // One spare cycle keeps ten high while the last read is
                // compared, so bist_fail can rise together with bist_done.
                DRAIN: begin
                    state     <= DONE;
                    ten       <= 1'b0;
                    bist_done <= 1'b1;
                    bist_fail <= error | miscompare;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Compare capture
    // ------------------------------------------------------------------------

    // q is compared on the falling edge of the access cycle, well after the
    // 5 ns access and before dout can change again, so dout hold never
    // enters this path.

    always_ff @(negedge clk)
        miscompare <= check && (q != {16{expected_one}});

endmodule
