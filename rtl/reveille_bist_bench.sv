`timescale 1ns / 1ps

module reveille_bist_bench_case #(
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
    input  logic        clk,
    input  logic        reset,
    input  logic        power_down,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [5:0]  fail_address,
    output logic [3:0]  fail_bits,
    output logic [31:0] violations,
    output logic [31:0] reads,
    output logic [31:0] writes
);

    logic ce, we;
    logic [5:0] address;
    logic [3:0] data, q;

    reveille_bist controller (
        .clk, .reset, .start, .q, .ce, .we, .address, .data, .busy, .done, .fail, .fail_address, .fail_bits
    );

    reveille_macro_model #(
        .stuck_word(stuck_word), .stuck_bit(stuck_bit), .stuck_value(stuck_value),
        .alias_from(alias_from), .alias_to(alias_to),
        .coupling_word(coupling_word), .coupling_bit(coupling_bit),
        .set_coupling_word(set_coupling_word), .set_coupling_victim(set_coupling_victim),
        .set_coupling_bit(set_coupling_bit),
        .q_stuck_bit(q_stuck_bit), .q_stuck_value(q_stuck_value)
    ) macro (
        .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .PD(power_down), .Q(q)
    );

    assign violations = macro.violations;
    assign reads = macro.reads;
    assign writes = macro.writes;

endmodule


module reveille_bist_bench;

    localparam int CASES = 7;
    localparam int TIMEOUT_CYCLES = 1000;

    // reads, and again writes, in one March C- pass over 64 words
    localparam int OPERATIONS = 320;

    logic clk = 1'b0;
    logic reset = 1'b0;
    logic power_down = 1'b1;
    logic start = 1'b0;

    logic [CASES-1:0] busy, done, fail;
    logic [CASES-1:0][5:0] fail_address;
    logic [CASES-1:0][3:0] fail_bits;
    logic [CASES-1:0][31:0] violations, reads, writes;
    int reads_before [CASES];
    int writes_before [CASES];
    int busy_cycles [CASES];

    logic probe_ce = 1'b0;
    logic probe_we = 1'b0;
    logic [5:0] probe_address = 6'd0;
    logic [3:0] probe_data = 4'd0;
    logic [3:0] probe_q;

    int failures = 0;

    // 50 MHz
    always #10 clk = ~clk;

    // the clean macro, then one planted fault in each
    reveille_bist_bench_case clean (
        .clk, .reset, .power_down, .start, .busy(busy[0]), .done(done[0]), .fail(fail[0]),
        .fail_address(fail_address[0]), .fail_bits(fail_bits[0]),
        .violations(violations[0]), .reads(reads[0]), .writes(writes[0])
    );

    reveille_bist_bench_case #(.stuck_word(10), .stuck_bit(0), .stuck_value(1'b1)) cell_stuck_one (
        .clk, .reset, .power_down, .start, .busy(busy[1]), .done(done[1]), .fail(fail[1]),
        .fail_address(fail_address[1]), .fail_bits(fail_bits[1]),
        .violations(violations[1]), .reads(reads[1]), .writes(writes[1])
    );

    reveille_bist_bench_case #(.stuck_word(37), .stuck_bit(2), .stuck_value(1'b0)) cell_stuck_zero (
        .clk, .reset, .power_down, .start, .busy(busy[2]), .done(done[2]), .fail(fail[2]),
        .fail_address(fail_address[2]), .fail_bits(fail_bits[2]),
        .violations(violations[2]), .reads(reads[2]), .writes(writes[2])
    );

    reveille_bist_bench_case #(.alias_from(12), .alias_to(44)) address_alias (
        .clk, .reset, .power_down, .start, .busy(busy[3]), .done(done[3]), .fail(fail[3]),
        .fail_address(fail_address[3]), .fail_bits(fail_bits[3]),
        .violations(violations[3]), .reads(reads[3]), .writes(writes[3])
    );

    reveille_bist_bench_case #(.coupling_word(20), .coupling_bit(1)) coupling (
        .clk, .reset, .power_down, .start, .busy(busy[4]), .done(done[4]), .fail(fail[4]),
        .fail_address(fail_address[4]), .fail_bits(fail_bits[4]),
        .violations(violations[4]), .reads(reads[4]), .writes(writes[4])
    );

    reveille_bist_bench_case #(.q_stuck_bit(3), .q_stuck_value(1'b0)) output_stuck_zero (
        .clk, .reset, .power_down, .start, .busy(busy[5]), .done(done[5]), .fail(fail[5]),
        .fail_address(fail_address[5]), .fail_bits(fail_bits[5]),
        .violations(violations[5]), .reads(reads[5]), .writes(writes[5])
    );

    reveille_bist_bench_case #(.set_coupling_word(29), .set_coupling_victim(35), .set_coupling_bit(2)) late_coupling (
        .clk, .reset, .power_down, .start, .busy(busy[6]), .done(done[6]), .fail(fail[6]),
        .fail_address(fail_address[6]), .fail_bits(fail_bits[6]),
        .violations(violations[6]), .reads(reads[6]), .writes(writes[6])
    );

    // macro model driven straight from the bench, to show that it catches late inputs
    reveille_macro_model probe (
        .CLK(clk), .CE(probe_ce), .WE(probe_we), .A(probe_address), .D(probe_data), .PD(power_down),
        .Q(probe_q)
    );

    always @(negedge clk)
        for (int index = 0; index < CASES; index++)
            if (busy[index] === 1'b1)
                busy_cycles[index]++;

    task automatic judge(input string what, input bit good);
        if (!good)
            failures++;
        $display("%s: %s", what, good ? "pass" : "FAIL");
    endtask

    task automatic probe_access(input logic write, input logic [5:0] address, input logic [3:0] data);
        @(negedge clk);
        probe_ce = 1'b1;
        probe_we = write;
        probe_address = address;
        probe_data = data;
    endtask

    task automatic check_probe();
        @(negedge clk);
        judge($sformatf("model, Q after wake-up reads %b", probe_q), probe_q === 4'b0000);

        // D moves half a nanosecond after the edge of the write to word 5
        probe_access(1'b1, 6'd5, 4'b1010);
        @(posedge clk);
        #0.5 probe_data = 4'b0101;
        probe_access(1'b0, 6'd5, 4'b0000);
        @(posedge clk);
        #5 judge($sformatf("model, word 5 after a write with late D reads %b", probe_q), ^probe_q === 1'bx);

        // A settles 1 ns before the edge of a read of word 6
        probe_access(1'b1, 6'd6, 4'b1100);
        probe_access(1'b0, 6'd7, 4'b0000);
        #9 probe_address = 6'd6;
        @(posedge clk);
        #5 judge($sformatf("model, read of word 6 with late A reads %b", probe_q), ^probe_q === 1'bx);

        probe_access(1'b0, 6'd6, 4'b0000);
        @(posedge clk);
        #5 judge($sformatf("model, read of word 6 in time reads %b", probe_q), probe_q === 4'b1100);

        probe_access(1'b1, 6'd7, 4'b0011);
        @(posedge clk);
        #5 judge($sformatf("model, Q after a write to word 7 holds %b", probe_q), probe_q === 4'b1100);

        @(negedge clk);
        probe_ce = 1'b0;
        judge($sformatf("model, %0d timing violations counted of 2", probe.violations), probe.violations == 2);
    endtask

    task automatic mark_counts();
        for (int index = 0; index < CASES; index++) begin
            reads_before[index] = reads[index];
            writes_before[index] = writes[index];
            busy_cycles[index] = 0;
        end
    endtask

    function automatic int accesses_since_run();
        int count;
        count = 0;
        for (int index = 0; index < CASES; index++)
            count += reads[index] - reads_before[index] + writes[index] - writes_before[index] - 2 * OPERATIONS;
        return count;
    endfunction

    task automatic wait_for_done();
        int cycles;
        cycles = 0;
        @(negedge clk);
        while (done !== {CASES{1'b1}} && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic check_case(input int run, input int index, input string name, input bit faulty,
                              input logic [5:0] first_address, input logic [3:0] first_bits);
        int wrong;
        int read_count;
        int write_count;
        string verdict;
        read_count = reads[index] - reads_before[index];
        write_count = writes[index] - writes_before[index];
        wrong = 0;
        if (done[index] !== 1'b1 || busy[index] !== 1'b0)
            wrong++;
        if (fail[index] !== faulty)
            wrong++;
        if (fail_address[index] !== (faulty ? first_address : 6'd0)
                || fail_bits[index] !== (faulty ? first_bits : 4'd0))
            wrong++;
        if (violations[index] !== 0)
            wrong++;
        if (read_count != OPERATIONS || write_count != OPERATIONS)
            wrong++;
        failures += wrong;
        verdict = "pass";
        if (wrong > 0)
            verdict = $sformatf("FAIL, %0d of 5 checks wrong", wrong);

        $display({"run %0d, %s: done %b, busy %b, fail %b at word %0d bits %b, expected fail %b at word %0d ",
                  "bits %b, %0d reads, %0d writes, %0d timing violations, %0d cycles busy: %s"},
                 run, name, done[index], busy[index], fail[index], fail_address[index], fail_bits[index],
                 faulty, first_address, first_bits, read_count, write_count, violations[index],
                 busy_cycles[index], verdict);
    endtask

    // The first read that meets each fault, in March C- order. Word 10 reads 1 at its r0 in
    // element 1, and word 37 reads 0 at its r1 in element 2. Element 1 writes 1 into word 44
    // through word 12 before it reaches the r0 of word 44. The w1 of element 1 at word 20 flips
    // bit 1 of word 21 just before the r0 of word 21. Q3 stuck at 0 passes element 1 and fails at
    // the first r1, word 0 in element 2. The w0 of word 29 sets bit 2 of word 35 in elements 2 and
    // 4, but element 2 reads word 35 as 1 anyway and element 4 has passed word 35 already, so only
    // the last element's r0 sees it. Element 0 rewrites every word, so a second run fails at the
    // same place.
    task automatic check_cases(input int run);
        check_case(run, 0, "clean macro", 1'b0, 6'd0, 4'b0000);
        check_case(run, 1, "cell word 10 bit 0 stuck at 1", 1'b1, 6'd10, 4'b0001);
        check_case(run, 2, "cell word 37 bit 2 stuck at 0", 1'b1, 6'd37, 4'b0100);
        check_case(run, 3, "word 12 aliased onto word 44", 1'b1, 6'd44, 4'b1111);
        check_case(run, 4, "bit 1 of word 20 inverting bit 1 of word 21", 1'b1, 6'd21, 4'b0010);
        check_case(run, 5, "Q bit 3 stuck at 0", 1'b1, 6'd0, 4'b1000);
        check_case(run, 6, "w0 of word 29 setting bit 2 of word 35", 1'b1, 6'd35, 4'b0100);
    endtask

    initial begin
        // reset is raised after time 0 so that the registers see its edge
        #1 reset = 1'b1;
        repeat (3) @(negedge clk);
        reset = 1'b0;
        power_down = 1'b0;
        repeat (2) @(negedge clk);

        check_probe();

        // run 1, start held high
        @(negedge clk);
        mark_counts();
        start = 1'b1;
        wait_for_done();
        check_cases(1);

        repeat (20) @(negedge clk);
        judge($sformatf("start held high 20 cycles after the end, done %b, busy %b, %0d accesses since",
                        done, busy, accesses_since_run()),
              done === {CASES{1'b1}} && busy === {CASES{1'b0}} && accesses_since_run() == 0);

        // run 2, one-cycle start pulse
        start = 1'b0;
        repeat (3) @(negedge clk);
        mark_counts();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        judge($sformatf("start pulse, busy %b, done %b, fail %b", busy, done, fail),
              busy === {CASES{1'b1}} && done === {CASES{1'b0}} && fail === {CASES{1'b0}});
        wait_for_done();
        check_cases(2);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
