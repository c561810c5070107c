// Conversion control testbench
`timescale 1ps/1ps

module conversion_control_tb;

    localparam int COUNT_HALF = 1000;
    localparam int LINE_HALF = 2000;
    localparam int RECORDS = 80;
    localparam int RELOCK_CYCLES = 40;

    logic        clk_cnt = 0;
    logic        rst_n = 0;
    logic        arm = 0;
    logic        run = 0;
    logic        clk_line = 0;
    logic [15:0] cmp = '0;
    logic [15:0] captured = '0;
    logic [3:0]  rd_addr = '0;
    logic        line_en, conv_en, ramp_rst, valid, done;
    logic [11:0] rd_code;
    logic [3:0]  trig_cell;

    int failures = 0;
    int checked = 0;
    int unknown_outputs = 0;
    int seed = 17;

    conversion_control dut (.*);

    always #COUNT_HALF clk_cnt = ~clk_cnt;
    always #LINE_HALF clk_line = line_en ? ~clk_line : 1'b0;

    // Count counter edges since the ramp started
    int edges_since_start = 0;
    always @(posedge clk_cnt)
        if (!ramp_rst) edges_since_start++;
    always @(negedge ramp_rst) edges_since_start = 0;

    // Count line turns while running
    int turns_seen = 0;
    always @(posedge clk_line)
        if (run && !arm) turns_seen++;

    // Count line cycles since the line was let run after a conversion
    int line_cycles_seen = 0;
    bit converted_once = 0;
    always @(posedge clk_line) line_cycles_seen++;
    always @(negedge line_en) line_cycles_seen = 0;
    always @(posedge done) converted_once = 1;

    task automatic check(input string what, input int got, input int want, input int alternative = -1);
        checked++;
        if (got != want && got != alternative) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, want);
        end
    endtask

    task automatic check_known(input string what);
        logic [22:0] outputs;
        outputs = {line_en, conv_en, ramp_rst, rd_code, trig_cell, valid, done};
        for (int index = 0; index < 23; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_outputs++;
    endtask

    function automatic logic [15:0] group_word(input int first, input int length);
        logic [15:0] word = '0;
        for (int index = 0; index < length; index++)
            word[(first + index) % 16] = 1'b1;
        return word;
    endfunction

    // Run one record and its conversion against the reference
    task automatic record(input int idle, input int turns, input int first, input int length, input bit read_back = 1);
        int want_code [16];
        int crossing [16];
        int want_valid;
        int other_valid;
        int newest;
        int last;

        repeat (idle) @(posedge clk_line);
        @(negedge clk_line);
        arm = 1;
        #(500);
        run = 1;
        #(1500);
        arm = 0;
        turns_seen = 0;
        repeat (turns) @(posedge clk_line);
        #($urandom(seed) % 3000 + 100);
        // The logic sees the relock count through a synchroniser, so a stop within a cycle or two of it may go either way
        want_valid = turns_seen >= 3 && (!converted_once || line_cycles_seen >= RELOCK_CYCLES + 4);
        other_valid = turns_seen >= 3 && converted_once && line_cycles_seen >= RELOCK_CYCLES + 2
                      && line_cycles_seen <= RELOCK_CYCLES + 5 ? !want_valid : want_valid;
        captured = group_word(first, length);
        run = 0;
        newest = (first + length - 1) % 16;

        // Wait for the ramp to start, then fire comparators mid-count
        @(negedge ramp_rst);
        last = 0;
        for (int slot = 0; slot < 16; slot++) begin
            crossing[slot] = 20 + $urandom(seed) % 500;
            if (crossing[slot] > last) last = crossing[slot];
        end
        #(COUNT_HALF);
        for (int count = 0; count <= last; count++) begin
            for (int slot = 0; slot < 16; slot++)
                if (crossing[slot] == count) begin
                    want_code[slot] = edges_since_start;
                    cmp[slot] = 1'b1;
                end
            #(2 * COUNT_HALF);
        end
        wait (done);
        check("conversion end", edges_since_start <= last + 3, 1);
        check("line_en gated", line_en, 1);
        #(20000);
        cmp = '0;

        // Read every cell back
        if (read_back)
            for (int slot = 0; slot < 16; slot++) begin
                rd_addr = slot[3:0];
                #(1000);
                check($sformatf("cell %0d code", slot), rd_code, want_code[slot]);
            end
        check("trigger cell", trig_cell, newest);
        check("valid", valid, want_valid, other_valid);
        check("done", done, 1);
        check_known("after readout");
    endtask

    initial begin
        // Reset with every input known
        #(5000);
        check_known("in reset");
        rst_n = 1;
        #(10000);
        check_known("after reset");
        check("line_en after reset", line_en, 1);
        check("conv_en after reset", conv_en, 0);
        check("ramp_rst after reset", ramp_rst, 1);
        $display("reset test done, %0d unknown output bits", unknown_outputs);

        // Records with random triggers and idle times, including early triggers and early arms
        for (int index = 0; index < RECORDS; index++) begin
            record($urandom(seed) % (RELOCK_CYCLES + 20), index % 8 == 0 ? 1 : 3 + $urandom(seed) % 4,
                   $urandom(seed) % 16, 1 + $urandom(seed) % 15);
            if (index % 10 == 9) $display("record %0d of %0d, %0d failures so far", index + 1, RECORDS, failures);
        end

        // Arm one cycle after done, before the line has relocked
        record(RELOCK_CYCLES + 10, 4, 3, 8, 0);
        record(1, 4, 9, 8);
        check("valid when armed one cycle after done", valid, 0);
        record(RELOCK_CYCLES + 4, 4, 5, 8);
        check("valid once relocked", valid, 1);

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(64'd2_000_000_000);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $display("checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
