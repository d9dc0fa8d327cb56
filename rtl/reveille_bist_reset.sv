`timescale 1ns / 1ps

module reveille_bist_reset;

    logic clk = 1'b0;
    logic reset = 1'bx;
    logic start = 1'bx;
    logic [3:0] q = 4'bxxxx;

    logic ce, we, busy, done, fail;
    logic [5:0] address, fail_address;
    logic [3:0] data, fail_bits;

    int worst = 0;

    // 50 MHz
    always #10 clk = ~clk;

    reveille_bist controller (
        .clk, .reset, .start, .q, .ce, .we, .address, .data, .busy, .done, .fail, .fail_address, .fail_bits
    );

    function automatic int unknown_bits(input logic [24:0] outputs);
        int count;
        count = 0;
        for (int index = 0; index < 25; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        return count;
    endfunction

    // every output bit, at both clock levels from the first rising edge on
    task automatic sample();
        int count;
        count = unknown_bits({ce, we, address, data, busy, done, fail, fail_address, fail_bits});
        if (count > worst)
            worst = count;
        $display({"reset high at %0.1f ns: ce %b, we %b, address %b, data %b, busy %b, done %b, fail %b, ",
                  "fail_address %b, fail_bits %b, %0d bits unknown"},
                 $realtime, ce, we, address, data, busy, done, fail, fail_address, fail_bits, count);
    endtask

    initial begin
        #1 reset = 1'b1;
        @(posedge clk);
        repeat (4) begin
            #5 sample();
            @(clk);
        end
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
