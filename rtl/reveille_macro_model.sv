`timescale 1ns / 1ps

module reveille_macro_model #(
    parameter real access_ns = 2.0,
    parameter real setup_ns = 2.0,
    parameter real hold_ns = 1.0,

    // planted faults, each off while its word or bit is -1
    parameter int stuck_word = -1,
    parameter int stuck_bit = 0,
    parameter bit stuck_value = 1'b0,
    parameter int alias_from = -1,
    parameter int alias_to = 0,
    parameter int coupling_word = -1,
    parameter int coupling_bit = 0,
    parameter int set_coupling_word = -1,
    parameter int set_coupling_victim = 0,
    parameter int set_coupling_bit = 0,
    parameter int q_stuck_bit = -1,
    parameter bit q_stuck_value = 1'b0
) (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       PD,
    output logic [3:0] Q
);

    localparam logic [3:0] STUCK_MASK = stuck_word >= 0 ? 4'b0001 << stuck_bit : 4'b0000;
    localparam logic [3:0] COUPLING_MASK = 4'b0001 << coupling_bit;
    localparam logic [3:0] SET_COUPLING_MASK = 4'b0001 << set_coupling_bit;
    localparam logic [3:0] Q_STUCK_MASK = q_stuck_bit >= 0 ? 4'b0001 << q_stuck_bit : 4'b0000;

    logic [3:0] memory [64];
    logic [3:0] latch;

    int violations = 0;
    int reads = 0;
    int writes = 0;

    realtime edge_time = -1.0e9;
    realtime enable_change = -1.0e9;
    realtime input_change = -1.0e9;

    // access taken at the last edge
    logic enabled = 1'b0;
    logic writing = 1'b0;
    int word = 0;
    logic corrupt = 1'b0;

    string path;

    initial
        path = $sformatf("%m");

    task automatic violation(input string what);
        violations++;
        $display("%s: %s at %0.3f ns", path, what, $realtime);
    endtask

    function automatic int physical(input logic [5:0] address);
        return address == alias_from ? alias_to : int'(address);
    endfunction

    task automatic store(input int index, input logic [3:0] value);
        memory[index] = index == stuck_word ? (value & ~STUCK_MASK) | ({4{stuck_value}} & STUCK_MASK) : value;
    endtask

    // A write that moves the coupled bit of its word inverts the same bit of the next word. A bit
    // that was unknown before or after the write has no defined transition, so it couples nothing.
    task automatic write_word(input int index, input logic [3:0] value);
        logic [3:0] previous;
        previous = memory[index];
        store(index, value);
        if (index == coupling_word && index < 63
                && ^(previous & COUPLING_MASK) !== 1'bx && ^(memory[index] & COUPLING_MASK) !== 1'bx
                && (previous & COUPLING_MASK) != (memory[index] & COUPLING_MASK))
            store(index + 1, memory[index + 1] ^ COUPLING_MASK);

        // a write that takes the set-coupled bit from 1 to 0 sets the same bit of the victim word
        if (index == set_coupling_word && (previous & SET_COUPLING_MASK) === SET_COUPLING_MASK
                && (memory[index] & SET_COUPLING_MASK) === 4'b0000)
            store(set_coupling_victim, memory[set_coupling_victim] | SET_COUPLING_MASK);
    endtask

    // an access whose inputs moved too late reads or writes unknown data
    task automatic spoil();
        corrupt = 1'b1;
        if (enabled && writing)
            store(word, 4'bxxxx);
    endtask

    // powered-up array
    initial begin
        latch = 4'bxxxx;
        for (int index = 0; index < 64; index++)
            store(index, 4'bxxxx);
    end

    // read path, with the stuck output bit
    assign Q = (latch & ~Q_STUCK_MASK) | ({4{q_stuck_value}} & Q_STUCK_MASK);

    always @(negedge PD)
        latch <= 4'b0000;

    // hold
    always @(CE) begin
        enable_change = $realtime;
        if ($realtime - edge_time < hold_ns) begin
            violation("CE moved within the hold time");
            spoil();
        end
    end

    always @(WE or A or D) begin
        input_change = $realtime;
        if (enabled && $realtime - edge_time < hold_ns) begin
            violation("WE, A or D moved within the hold time");
            spoil();
        end
    end

    // access
    always @(posedge CLK) begin
        edge_time = $realtime;
        enabled = CE !== 1'b0;
        writing = WE !== 1'b0;
        corrupt = 1'b0;

        if ($realtime - enable_change < setup_ns
                || (enabled && $realtime - input_change < setup_ns)) begin
            violation("an input moved within the setup time");
            corrupt = 1'b1;
        end

        if (enabled && PD !== 1'b0) begin
            violation("access while powered down");
            enabled = 1'b0;
        end else if (enabled && ^{CE, WE, A} === 1'bx) begin
            // an unknown write may land on any word
            violation("unknown CE, WE or A");
            latch <= 4'bxxxx;
            if (writing)
                for (int index = 0; index < 64; index++)
                    store(index, 4'bxxxx);
            enabled = 1'b0;
        end else if (enabled && writing) begin
            word = physical(A);
            writes++;
            write_word(word, corrupt ? 4'bxxxx : D);
        end else if (enabled) begin
            word = physical(A);
            reads++;
            latch <= 4'bxxxx;
            #(access_ns);
            latch <= corrupt ? 4'bxxxx : memory[word];
        end
    end

endmodule
