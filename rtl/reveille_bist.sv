`timescale 1ns / 1ps

module reveille_bist (
    input  logic       clk,
    input  logic       reset,          // active high, asynchronous assert
    input  logic       start,          // pulse or level: starts one test when idle
    input  logic [3:0] q,              // macro Q
    output logic       ce, we,         // to macro CE, WE
    output logic [5:0] address,        // to macro A[5:0]
    output logic [3:0] data,           // to macro D[3:0]
    output logic       busy, done, fail,
    output logic [5:0] fail_address,   // first failing address
    output logic [3:0] fail_bits       // failing bits of the first failing read (a 1 for each wrong bit)
);

    typedef enum logic [1:0] {IDLE, RUN, DRAIN} run_state;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [5:0] LAST_WORD = 6'd63;

    run_state state;
    logic [2:0] element;
    logic [5:0] word;
    logic reading;
    logic armed;
    logic launch;

    logic check;
    logic [5:0] check_word;
    logic [3:0] expected;
    logic miscompare;

    // elements 0 to 5: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0
    function automatic logic descending(input logic [2:0] index);
        return index == 3'd3 || index == 3'd4;
    endfunction

    logic has_write, read_value, write_value, last_word;

    assign has_write = element != LAST_ELEMENT;
    assign read_value = element == 3'd2 || element == 3'd4;
    assign write_value = element == 3'd1 || element == 3'd3;
    assign last_word = descending(element) ? word == 6'd0 : word == LAST_WORD;

    assign launch = state == IDLE && start && armed;

    // sequencer
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            element <= 3'd0;
            word <= 6'd0;
            reading <= 1'b0;
            armed <= 1'b1;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            // a start held high runs one test, and the next one waits for start to fall
            if (!start)
                armed <= 1'b1;

            case (state)
                IDLE:
                    if (launch) begin
                        state <= RUN;
                        element <= 3'd0;
                        word <= 6'd0;
                        reading <= 1'b0;
                        armed <= 1'b0;
                        busy <= 1'b1;
                        done <= 1'b0;
                    end

                RUN:
                    if (reading && has_write)
                        reading <= 1'b0;
                    else if (!last_word) begin
                        word <= descending(element) ? word - 6'd1 : word + 6'd1;
                        reading <= element != 3'd0;
                    end else if (element == LAST_ELEMENT)
                        state <= DRAIN;
                    else begin
                        element <= element + 3'd1;
                        word <= descending(element + 3'd1) ? LAST_WORD : 6'd0;
                        reading <= 1'b1;
                    end

                // wait for the last read's compare
                default:
                    if (!check) begin
                        state <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
            endcase
        end
    end

    // macro inputs, half a cycle before the edge that takes them
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            ce <= 1'b0;
            we <= 1'b0;
            address <= 6'd0;
            data <= 4'd0;
        end else begin
            ce <= state == RUN;
            we <= state == RUN && !reading;
            address <= word;
            data <= {4{write_value}};
        end
    end

    // read in flight, compared one cycle after its edge
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            check <= 1'b0;
            check_word <= 6'd0;
            expected <= 4'd0;
        end else begin
            check <= state == RUN && reading;
            check_word <= word;
            expected <= {4{read_value}};
        end
    end

    // The model drives Q unknown after a timing violation. An unknown q takes the else branch
    // of this if, so in simulation such a read counts as a miscompare instead of a pass.
    always_comb begin
        miscompare = 1'b1;
        if (q == expected)
            miscompare = 1'b0;
    end

    // first miscompare
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            fail <= 1'b0;
            fail_address <= 6'd0;
            fail_bits <= 4'd0;
        end else if (launch) begin
            fail <= 1'b0;
            fail_address <= 6'd0;
            fail_bits <= 4'd0;
        end else if (check && miscompare && !fail) begin
            fail <= 1'b1;
            fail_address <= check_word;
            fail_bits <= q ^ expected;
        end
    end

endmodule
