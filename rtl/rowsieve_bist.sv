// ------------------------------------------------------------------------
// rowsieve_bist.sv  March C- self-test sequencer
// ------------------------------------------------------------------------

module rowsieve_bist #(
    parameter int BACKGROUNDS = 5
) (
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

    if (BACKGROUNDS < 1 || BACKGROUNDS > 5)
        $error("rowsieve_bist: BACKGROUNDS must be 1 to 5");

    // ------------------------------------------------------------------------
    // States, elements and backgrounds
    // ------------------------------------------------------------------------

    localparam logic [1:0] RUN   = 2'd0;
    localparam logic [1:0] DRAIN = 2'd1;
    localparam logic [1:0] DONE  = 2'd2;

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [2:0] LAST_BACKGROUND = 3'(BACKGROUNDS - 1);

    // Background k above zero holds ones where bit k-1 of the bit index is
    // zero, so every pair of bits in a word is written both equal and unequal.
    function automatic logic [15:0] background_word(input logic [2:0] index);
        case (index)
            3'd1:    background_word = 16'h5555;
            3'd2:    background_word = 16'h3333;
            3'd3:    background_word = 16'h0F0F;
            3'd4:    background_word = 16'h00FF;
            default: background_word = 16'h0000;
        endcase
    endfunction

    logic        start_sampled;
    logic [1:0]  state;
    logic [2:0]  background;
    logic [2:0]  element;
    logic        phase;

    logic [3:0]  address;
    logic        write;
    logic [15:0] word;

    logic        check;
    logic [15:0] expected;
    logic        miscompare;
    logic        error;
    logic        done;
    logic        fail;

    // ------------------------------------------------------------------------
    // Next operation
    // ------------------------------------------------------------------------

    // Elements 0 to 5 are up(w0), up(r0,w1), up(r1,w0), down(r0,w1),
    // down(r1,w0) and up(r0). A zero writes or expects the background, a one
    // its complement. On a read, word carries the expected data.

    logic       descending;
    logic       two_operations;
    logic       address_end;
    logic       last_operation;
    logic [2:0] next_background;
    logic [2:0] next_element;
    logic       next_phase;
    logic [3:0] next_address;
    logic       next_write;
    logic       next_one;

    always_comb begin
        descending     = (element == 3'd3) || (element == 3'd4);
        two_operations = (element != 3'd0) && (element != LAST_ELEMENT);
        address_end    = descending ? (address == 4'd0) : (address == 4'd15);
        last_operation = (background == LAST_BACKGROUND) && (element == LAST_ELEMENT) && address_end;

        // step
        next_background = background;
        next_element    = element;
        next_phase      = 1'b0;
        next_address    = address;
        if (two_operations && !phase) begin
            next_phase = 1'b1;
        end else if (!address_end) begin
            next_address = descending ? address - 4'd1 : address + 4'd1;
        end else if (element != LAST_ELEMENT) begin
            next_element = element + 3'd1;
            next_address = (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
        end else begin
            next_background = background + 3'd1;
            next_element    = 3'd0;
            next_address    = 4'd0;
        end

        // operation and word
        next_write = (next_element == 3'd0) || next_phase;
        if (next_write)
            next_one = (next_element == 3'd1) || (next_element == 3'd3);
        else
            next_one = (next_element == 3'd2) || (next_element == 3'd4);
    end

    // ------------------------------------------------------------------------
    // Test select
    // ------------------------------------------------------------------------

    // Only ten and the registered copy load the bist_start pin, which arrives
    // 1.5 ns before the edge. ten rises at the edge that first samples
    // bist_start high and falls at any edge that samples it low or raises
    // bist_done.

    always_ff @(posedge clk) begin
        start_sampled <= bist_start;
        ten           <= bist_start && (!start_sampled || state == RUN);
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // Every other flop is cleared from the registered copy, one edge after
    // the pin, and is loaded with the first write of up(w0). The outputs are
    // gated with the same copy, so they are known from the first edge that
    // samples bist_start low.

    always_ff @(posedge clk) begin
        if (!start_sampled) begin
            state      <= RUN;
            background <= 3'd0;
            element    <= 3'd0;
            phase      <= 1'b0;
            address    <= 4'd0;
            write      <= 1'b1;
            word       <= background_word(3'd0);
            check      <= 1'b0;
            error      <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            check <= 1'b0;

            case (state)
                // the macro takes the operation on the outputs at this edge
                RUN: begin
                    check    <= !write;
                    expected <= word;
                    error    <= error | miscompare;

                    if (last_operation) begin
                        state <= DRAIN;
                        write <= 1'b0;
                    end else begin
                        background <= next_background;
                        element    <= next_element;
                        phase      <= next_phase;
                        address    <= next_address;
                        write      <= next_write;
                        word       <= background_word(next_background) ^ {16{next_one}};
                    end
                end

                // One spare cycle keeps ten high while the last read is
                // compared, so bist_fail can rise together with bist_done.
                DRAIN: begin
                    state <= DONE;
                    done  <= 1'b1;
                    fail  <= error | miscompare;
                end

                default: ;
            endcase
        end
    end

    assign ta        = address & {4{start_sampled}};
    assign twe       = write & start_sampled;
    assign td        = word & {16{start_sampled}};
    assign bist_done = done & start_sampled;
    assign bist_fail = fail & start_sampled;

    // ------------------------------------------------------------------------
    // Compare capture
    // ------------------------------------------------------------------------

    // q is compared on the falling edge of the access cycle, well after the
    // 5 ns access and before dout can change again, so dout hold never
    // enters this path.

    always_ff @(negedge clk)
        miscompare <= check && (q != expected);

endmodule
