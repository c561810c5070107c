// Conversion control testbench
`timescale 1ps/1ps

module conversion_control_tb;

    localparam int COUNT_HALF = 1000;
    localparam int LINE_HALF = 2000;
    localparam int REFERENCE_PHASE = 370;
    localparam int RECORDS = 80;
    localparam int RELOCK_CYCLES = 40;
    localparam int TRACK_CYCLES = 64;
    localparam int LOCK_LIMIT = 100;
    localparam int MID_CODE = 32;
    localparam int ACQUIRE_CYCLES = 32;
    localparam int VOTES = 3;
    localparam real STEP_PS = 1.5;
    localparam real NULL_PS = 0.4;
    localparam real MINIMUM_PS = -1200.0;

    logic        clk_cnt = 0;
    logic        rst_n = 0;
    logic        dll_rst = 1;
    logic        arm = 0;
    logic        run = 0;
    logic        clk_line;
    logic        late = 0;
    logic [15:0] cmp = '0;
    logic [15:0] captured = '0;
    logic [3:0]  rd_addr = '0;
    logic        line_en, conv_en, ramp_rst, arm_ready, locked, valid, done;
    logic [5:0]  trim;
    logic [11:0] rd_code;
    logic [3:0]  trig_cell;

    int failures = 0;
    int checked = 0;
    int unknown_outputs = 0;
    int seed = 17;

    conversion_control dut (.*);

    always #COUNT_HALF clk_cnt = ~clk_cnt;

    // Gate the reference clock on its low phase, as strobe_control does
    logic reference = 0;
    logic gate_open;

    initial begin
        #(REFERENCE_PHASE);
        forever #(LINE_HALF) reference = ~reference;
    end

    always @(reference or line_en)
        if (!reference) gate_open = line_en;

    assign clk_line = reference && gate_open;

    // Model the run latch
    // arm sets it only while arm_ready is high; the trigger, rst_n and dll_rst clear it.
    int arms_taken = 0;
    int arms_refused = 0;
    int run_delay = 300;

    always @(posedge arm)
        if (arm_ready === 1'b1) begin
            arms_taken++;
            run <= #(run_delay) 1'b1;
        end else begin
            arms_refused++;
        end

    always @(negedge rst_n or posedge dll_rst) run = 1'b0;

    // Model the line and its arbiter
    // The delay error relaxes each reference cycle by the loop's correction toward the point that the
    // trim code sets, and the arbiter says late mid-cycle when the error lies above its null.
    real offset_ps = 0.0;
    real correction = 0.2;
    real drift_ps = 0.0;
    real noise_ps = 0.5;
    real error_ps = MINIMUM_PS;
    int noise_seed = 29;
    real offset_list [11] = '{-41.0, -39.2, -25.3, -8.6, -0.7, 0.0, 1.9, 12.4, 30.8, 38.6, 40.3};

    function automatic real settled_ps(input int code);
        return offset_ps + STEP_PS * (code - MID_CODE);
    endfunction

    function automatic int ideal_code();
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ((settled_ps(code) - NULL_PS) ** 2 < (settled_ps(best) - NULL_PS) ** 2) best = code;
        return best;
    endfunction

    function automatic bit near_ideal(input int code);
        int ideal = ideal_code();
        return code >= ideal - 1 && code <= ideal + 1;
    endfunction

    always @(posedge clk_line)
        if (!dll_rst) begin
            error_ps = error_ps + correction * (settled_ps(trim) - error_ps);
            late <= #(LINE_HALF) error_ps + noise_ps * ($urandom(noise_seed) % 2001 / 1000.0 - 1.0) > NULL_PS;
        end

    always @(posedge dll_rst) begin
        error_ps = MINIMUM_PS;
        late = 1'b0;
    end

    // Drift the held control voltage while the clock is gated
    always @(negedge gate_open) error_ps = error_ps + drift_ps;

    // Predict the search from the samples of late that the logic takes
    // The search runs from the third line edge after its reset is let go, through the reset
    // synchroniser, and reads late as sampled on the edge before. Each bit is set, and cleared on a
    // late majority of the last samples of its wait.
    int model_edges = 0;
    int model_sample = 0;
    int model_code = MID_CODE;
    int model_probe = 5;
    int model_count = 0;
    int model_late = 0;
    bit model_locked = 0;
    int search_mismatches = 0;

    function automatic int wait_limit(input int probe);
        case (probe)
            5:       return ACQUIRE_CYCLES;
            4:       return 19;
            3:       return 16;
            2:       return 13;
            1:       return 10;
            default: return 6;
        endcase
    endfunction

    always @(negedge rst_n or posedge dll_rst) begin
        model_edges = 0;
        model_code = MID_CODE;
        model_probe = 5;
        model_count = 0;
        model_late = 0;
        model_locked = 0;
        model_sample = 0;
    end

    always @(posedge clk_line)
        if (rst_n === 1'b1 && dll_rst === 1'b0 && !model_locked) begin
            model_edges++;
            if (model_edges >= 3) begin
                if (model_count >= wait_limit(model_probe) - VOTES) model_late += model_sample;
                if (model_count == wait_limit(model_probe) - 1) begin
                    if (2 * model_late > VOTES) model_code -= 1 << model_probe;
                    if (model_probe == 0) begin
                        model_locked = 1;
                    end else begin
                        model_probe--;
                        model_code += 1 << model_probe;
                    end
                    model_count = 0;
                    model_late = 0;
                end else begin
                    model_count++;
                end
                model_sample = late;
            end
            #1;
            checked++;
            if (trim !== 6'(model_code) || locked !== model_locked) begin
                failures++;
                search_mismatches++;
                if (search_mismatches <= 10)
                    $display("FAIL search at %0t ps: code %0d, locked %b, model %0d, %b", $time, trim, locked,
                             model_code, model_locked);
            end
        end

    // Count counter edges from the stop to gating the line, and from there to the ramp start
    int stop_counts = 0;
    int settle_counts = 0;
    always @(negedge run) stop_counts = 0;
    always @(posedge conv_en) settle_counts = 0;
    always @(posedge clk_cnt) begin
        if (line_en && !run) stop_counts++;
        if (conv_en && ramp_rst) settle_counts++;
    end

    // Count counter edges since the ramp started
    int edges_since_start = 0;
    always @(posedge clk_cnt)
        if (!ramp_rst) edges_since_start++;
    always @(negedge ramp_rst) edges_since_start = 0;

    // Count line edges while run is high, and since the line restarted
    int run_edges = 0;
    int line_cycles_seen = 0;
    bit converted_once = 0;
    always @(posedge run) run_edges = 0;
    always @(posedge clk_line) begin
        if (run) run_edges++;
        line_cycles_seen++;
    end
    always @(posedge line_en) line_cycles_seen = 0;
    always @(posedge done) converted_once = 1;
    always @(negedge rst_n or posedge dll_rst) converted_once = 0;

    task automatic check(input string what, input int got, input int want, input int alternative = -1);
        checked++;
        if (got != want && got != alternative) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, want);
        end
    endtask

    task automatic check_known(input string what);
        logic [28:0] outputs;
        outputs = {line_en, conv_en, ramp_rst, arm_ready, locked, trim, rd_code, trig_cell, valid, done};
        for (int index = 0; index < 29; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_outputs++;
    endtask

    // Check that arm_ready stays low unless the channel is idle and locked
    int run_counts = 0;
    always @(posedge clk_cnt) run_counts = run ? run_counts + 1 : 0;

    always @(negedge clk_cnt)
        if (arm_ready === 1'b1 && (locked !== 1'b1 || rst_n !== 1'b1 || dll_rst !== 1'b0 || conv_en !== 1'b0
                                   || line_en !== 1'b1 || run_counts > 4)) begin
            failures++;
            $display("FAIL arm_ready high at %0t ps while the channel is busy, unlocked or in reset", $time);
        end

    // Check every change of the code once locked
    // A tracking step moves the code by one, one window after the last change at the earliest, and
    // never while converting or while run is high. The logic sees run through a two-flop synchroniser,
    // so a step in the first two line edges after run rises is counted apart.
    int locked_edges = 0;
    int edges_since_step = 0;
    int steps = 0;
    int steps_in_synchroniser = 0;
    logic [5:0] last_trim = 6'(MID_CODE);

    always @(posedge clk_line) begin
        locked_edges = locked === 1'b1 ? locked_edges + 1 : 0;
        edges_since_step++;
    end

    always @(trim) begin
        if (locked_edges > 0 && locked === 1'b1 && rst_n === 1'b1 && dll_rst === 1'b0) begin
            steps++;
            checked++;
            if (conv_en !== 1'b0 || gate_open !== 1'b1) begin
                failures++;
                $display("FAIL code changed from %0d to %0d at %0t ps while converting", last_trim, trim, $time);
            end else if (run && run_edges > 2) begin
                failures++;
                $display("FAIL code changed from %0d to %0d at %0t ps while run was high", last_trim, trim, $time);
            end else if (run) begin
                steps_in_synchroniser++;
            end
            if (trim != last_trim + 1 && trim != last_trim - 1) begin
                failures++;
                $display("FAIL code stepped from %0d to %0d at %0t ps", last_trim, trim, $time);
            end
            if (edges_since_step < TRACK_CYCLES) begin
                failures++;
                $display("FAIL code stepped %0d line edges after the last change", edges_since_step);
            end
            if (line_cycles_seen < RELOCK_CYCLES + TRACK_CYCLES) begin
                failures++;
                $display("FAIL code stepped %0d line edges after the line restarted", line_cycles_seen);
            end
        end
        last_trim = trim;
        edges_since_step = 0;
    end

    // Check that the code stands across every hold
    logic [5:0] trim_at_gate;
    always @(negedge gate_open) trim_at_gate = trim;
    always @(posedge gate_open)
        if (rst_n === 1'b1 && dll_rst === 1'b0 && trim_at_gate !== 6'bx)
            check("code across a hold", trim, trim_at_gate);

    function automatic logic [15:0] group_word(input int first, input int length);
        logic [15:0] word = '0;
        for (int index = 0; index < length; index++)
            word[(first + index) % 16] = 1'b1;
        return word;
    endfunction

    // Count line edges from the release of either reset to locked
    int search_edges = 0;
    int lock_edges = 0;
    always @(negedge dll_rst or posedge rst_n) search_edges = 0;
    always @(posedge clk_line) search_edges++;
    always @(posedge locked) lock_edges = search_edges;

    task automatic wait_locked(input string what, output int edges);
        int waited = 0;
        while (locked !== 1'b1 && waited < 4 * LOCK_LIMIT) begin
            @(posedge clk_line);
            waited++;
            #1;
        end
        check({what, ": locked"}, locked, 1);
        edges = lock_edges;
    endtask

    // Wait for arm_ready, which must follow within a few counts once idle and locked
    task automatic wait_ready(input string what);
        int counts = 0;
        while (arm_ready !== 1'b1 && counts < 20) begin
            @(posedge clk_cnt);
            counts++;
            #1;
        end
        check({what, ": arm_ready"}, arm_ready, 1);
    endtask

    // Pulse arm at a quiet instant between line edges, for longer than a count
    task automatic pulse_arm(input int width = 2500);
        @(negedge reference);
        #($urandom(seed) % 1500);
        arm = 1;
        #(width);
        arm = 0;
    endtask

    // Check that no record starts while the channel is idle
    task automatic check_stays_idle(input string what, input int cycles);
        int conversions = 0;
        repeat (cycles) begin
            @(posedge clk_cnt);
            if (conv_en !== 1'b0 || ramp_rst !== 1'b1) conversions++;
        end
        check({what, ": no conversion"}, conversions, 0);
        check({what, ": done held"}, done, 1);
    endtask

    // Restart the search from dll_rst and check where and when it locks
    int worst_lock_edges = 0;

    task automatic search(input real offset, input real factor, input int windows = 5);
        int edges;
        int found;
        int ideal;
        string what;

        offset_ps = offset;
        correction = factor;
        what = $sformatf("search at %0.1f ps, correction %0.2f", offset, factor);
        @(negedge clk_cnt);
        #($urandom(seed) % 1700);
        dll_rst = 1;
        #(1);
        check({what, ": trim in dll_rst"}, trim, MID_CODE);
        check({what, ": locked in dll_rst"}, locked, 0);
        check({what, ": line_en in dll_rst"}, line_en, 1);
        check({what, ": arm_ready in dll_rst"}, arm_ready, 0);
        #(12000 + $urandom(seed) % 4000);
        dll_rst = 0;
        wait_locked(what, edges);
        if (edges > worst_lock_edges) worst_lock_edges = edges;
        check({what, ": lock within the limit"}, edges <= LOCK_LIMIT, 1);
        ideal = ideal_code();
        found = trim;
        if (!near_ideal(found)) begin
            failures++;
            $display("FAIL %s: code %0d, ideal %0d", what, found, ideal);
        end
        checked++;

        // Hold or track by one step
        repeat (windows * TRACK_CYCLES + 20) @(posedge clk_line);
        #1;
        check({what, ": code after tracking"}, near_ideal(trim), 1);
        $display("%s: locked after %0d line edges on code %0d (ideal %0d), %0d after tracking",
                 what, edges, found, ideal, trim);
        wait_ready(what);
    endtask

    // Run one record and its conversion against the reference
    // The trigger comes after the line edge at which run has seen turns edges, or with a stop_edge
    // after that edge since the restart. arm_during 1 pulses arm during the stop, 2 during the
    // conversion, and both must be refused. A late stop triggers just before the next line edge,
    // where the gate cannot stop the line before the synchronised stop reaches the counts.
    task automatic record(input int idle, input int turns, input int first, input int length,
                          input bit read_back = 1, input int arm_during = 0, input int stop_edge = 0,
                          input bit late_stop = 0);
        int want_code [16];
        int crossing [16];
        int want_valid;
        int other_valid;
        int newest;
        int last;
        int taken;
        bit short_record;
        logic [5:0] trim_at_stop;

        if (stop_edge > 0)
            while (line_cycles_seen < stop_edge - 6) @(posedge clk_line) #1;
        else
            repeat (idle) @(posedge clk_line);
        wait_ready("record");
        taken = arms_taken;
        pulse_arm();
        check("arm taken", arms_taken, taken + 1);
        if (stop_edge > 0)
            while (line_cycles_seen < stop_edge) @(posedge clk_line) #1;
        else
            while (run_edges < turns) @(posedge clk_line) #1;
        #(late_stop ? 3500 - 1 : $urandom(seed) % 3000 + 100);
        // The gate may stop the line before the synchronised stop reaches the counts, so one edge less may count
        want_valid = run_edges >= 3 && (!converted_once || line_cycles_seen >= RELOCK_CYCLES + 4);
        other_valid = run_edges >= 4 && (!converted_once || line_cycles_seen >= RELOCK_CYCLES + 5);
        short_record = run_edges < 3;
        captured = group_word(first, length);
        run = 0;
        trim_at_stop = trim;
        newest = (first + length - 1) % 16;

        // Arm during the stop
        if (arm_during == 1) begin
            #(1500);
            check("arm_ready during the stop", arm_ready, 0);
            arm = 1;
            #(1000);
            arm = 0;
        end

        // Wait for the ramp to start, then fire comparators mid-count
        @(negedge ramp_rst);
        // A record shorter than its minimum in RECORD stops later
        if (!short_record) check("counts from the stop to gating the line", stop_counts, 4);
        check("counts from gating the line to the ramp start", settle_counts, 112);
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
            // Arm during the conversion
            if (arm_during == 2 && count == last / 2) begin
                check("arm_ready during the conversion", arm_ready, 0);
                arm = 1;
                #(1000);
                arm = 0;
                #(2 * COUNT_HALF - 1000);
            end else begin
                #(2 * COUNT_HALF);
            end
        end
        // The last capture reaches the sequencer through a two-flop synchroniser
        wait (done);
        check("counts from the last capture to done", edges_since_start - last, 3);
        check("line_en after done", line_en, 1);
        check("code from the stop to done", trim, trim_at_stop);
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
        if (arm_during != 0) begin
            check("refused arm left run low", run, 0);
            check_stays_idle("after a refused arm", 200);
        end
    endtask

    // Abandon a conversion with dll_rst, then search again
    task automatic abandon_conversion();
        wait_ready("abandon");
        pulse_arm();
        repeat (4) @(posedge clk_line);
        #(1100);
        captured = group_word(2, 9);
        run = 0;
        @(negedge ramp_rst);
        #(COUNT_HALF + 40 * 2 * COUNT_HALF);
        cmp[3] = 1'b1;
        cmp[7] = 1'b1;
        #(20 * 2 * COUNT_HALF + 300);
        check("converting before dll_rst", conv_en, 1);
        dll_rst = 1;
        #(1);
        check("line_en after dll_rst", line_en, 1);
        check("conv_en after dll_rst", conv_en, 0);
        check("ramp_rst after dll_rst", ramp_rst, 1);
        check("done after dll_rst", done, 0);
        check("valid after dll_rst", valid, 0);
        check("arm_ready after dll_rst", arm_ready, 0);
        check("locked after dll_rst", locked, 0);
        check("trim after dll_rst", trim, MID_CODE);
        check_known("after dll_rst");
        cmp = '0;
        #(15000);
        dll_rst = 0;
    endtask

    initial begin
        int edges;
        int ideal;
        int taken;
        int refused;
        int start_code;
        int flipped_code;

        // Reset with every input known
        #(20000);
        check_known("in reset");
        dll_rst = 0;
        #(3000);
        rst_n = 1;
        #(10000);
        check_known("after reset");
        check("line_en after reset", line_en, 1);
        check("conv_en after reset", conv_en, 0);
        check("ramp_rst after reset", ramp_rst, 1);
        check("arm_ready after reset", arm_ready, 0);
        check("locked after reset", locked, 0);
        check("trim after reset", trim, MID_CODE);
        check("valid after reset", valid, 0);
        check("done after reset", done, 0);
        $display("reset test done, %0d unknown output bits", unknown_outputs);

        // Arm before locked, held past the lock
        refused = arms_refused;
        repeat (40) @(posedge clk_line);
        pulse_arm(1500);
        repeat (10) @(posedge clk_line);
        @(negedge reference);
        arm = 1;
        wait_locked("first search", edges);
        check("first search: lock within the limit", edges <= LOCK_LIMIT, 1);
        repeat (20) @(posedge clk_line);
        arm = 0;
        check("arms before locked refused", arms_refused, refused + 2);
        check("run after arms before locked", run, 0);
        repeat (200) begin
            @(posedge clk_cnt);
            if (conv_en !== 1'b0) begin
                failures++;
                $display("FAIL a conversion started after an arm before locked");
                break;
            end
        end
        check("first search: code", near_ideal(trim), 1);

        // Search at offsets of both signs and at both ends of the correction per cycle
        for (int index = 0; index < 11; index++) begin
            search(offset_list[index], 0.2);
            search(offset_list[index], 0.5);
        end
        // Search past both ends of the code's range, where tracking must not wrap
        search(-60.0, 0.5, 3);
        check("code at the top of the range", trim, 63);
        search(60.0, 0.5, 3);
        check("code at the bottom of the range", trim, 0);
        $display("search done, worst lock after %0d line edges, %0d failures so far", worst_lock_edges, failures);

        // Track a drift of the settled point
        search(-6.0, 0.3, 1);
        start_code = trim;
        offset_ps = 0.0;
        ideal = ideal_code();
        repeat ((start_code - ideal + 3) * TRACK_CYCLES + 40) @(posedge clk_line);
        #1;
        check("code after a drift", near_ideal(trim), 1);
        check("tracking moved the code", trim < start_code, 1);
        $display("tracking done, %0d steps, %0d failures so far", steps, failures);

        // Records with random triggers and idle times, including early triggers
        search(7.3, 0.35, 0);
        drift_ps = 600.0;
        for (int index = 0; index < RECORDS; index++) begin
            record($urandom(seed) % (RELOCK_CYCLES + 20), index % 8 == 0 ? 1 : 3 + $urandom(seed) % 4,
                   $urandom(seed) % 16, 1 + $urandom(seed) % 15);
            if (index % 10 == 9) $display("record %0d of %0d, %0d failures so far", index + 1, RECORDS, failures);
        end
        check("code after the records", near_ideal(trim), 1);

        // Trigger with the arm, before run reaches its synchroniser
        wait_ready("trigger with the arm");
        @(negedge reference);
        #(700);
        arm = 1;
        #(run_delay + 400);
        captured = group_word(6, 3);
        run = 0;
        #(1800);
        arm = 0;
        @(negedge ramp_rst);
        cmp = 16'hffff;
        wait (done);
        check("trigger with the arm: valid", valid, 0);
        check("trigger with the arm: trigger cell", trig_cell, 8);
        #(20000);
        cmp = '0;

        // Arm one cycle after done, before the line has relocked
        record(RELOCK_CYCLES + 10, 4, 3, 8, 0);
        record(1, 4, 9, 8);
        check("valid when armed one cycle after done", valid, 0);
        record(RELOCK_CYCLES + 4, 4, 5, 8);
        check("valid once relocked", valid, 1);

        // Stop just before and just after the relock count and the turns that valid needs
        record(0, 0, 4, 8, 1, 0, RELOCK_CYCLES + 3, 1);
        check("valid when stopped one cycle short of relock", valid, 0);
        record(0, 0, 6, 8, 1, 0, RELOCK_CYCLES + 4, 1);
        check("valid when stopped on relock", valid, 1);
        record(RELOCK_CYCLES + 10, 2, 8, 8, 1, 0, 0, 1);
        check("valid after two turns", valid, 0);
        record(RELOCK_CYCLES + 10, 3, 10, 8, 1, 0, 0, 1);
        check("valid after three turns", valid, 1);

        // Raise run more than two counts after arm, so that arm reaches its synchroniser first
        run_delay = 4300;
        record(RELOCK_CYCLES + 10, 4, 2, 11);
        check("valid when run lags arm", valid, 1);
        run_delay = 300;

        // Hold run for several tracking windows
        record(RELOCK_CYCLES + 10, 5 * TRACK_CYCLES, 9, 4);
        check("valid after a long record", valid, 1);

        // Convert to the count's end with one comparator that never flips
        wait_ready("count's end");
        pulse_arm();
        repeat (4) @(posedge clk_line);
        #(1100);
        captured = group_word(5, 7);
        run = 0;
        @(negedge ramp_rst);
        #(COUNT_HALF + 30 * 2 * COUNT_HALF);
        cmp = 16'hfff7;
        flipped_code = edges_since_start;
        wait (done);
        check("counts from the ramp start to the count's end", edges_since_start, 4096);
        rd_addr = 4'd3;
        #(1000);
        check("code of a cell that never flipped", rd_code, 0);
        rd_addr = 4'd4;
        #(1000);
        check("code of a cell that flipped", rd_code, flipped_code);
        #(20000);
        cmp = '0;

        // Arm after done but before arm_ready
        wait_ready("arm before arm_ready");
        pulse_arm();
        repeat (4) @(posedge clk_line);
        #(1100);
        captured = group_word(3, 5);
        run = 0;
        @(negedge ramp_rst);
        #(COUNT_HALF + 10 * 2 * COUNT_HALF);
        cmp = 16'hffff;
        refused = arms_refused;
        @(posedge done);
        #(300);
        arm = 1;
        #(3000);
        arm = 0;
        check("arm before arm_ready refused", arms_refused, refused + 1);
        check_stays_idle("after an arm before arm_ready", 200);
        cmp = '0;

        // Arm during the stop and during the conversion
        refused = arms_refused;
        record(20, 4, 1, 12, 1, 1);
        record(RELOCK_CYCLES + 10, 4, 12, 6, 1, 2);
        check("arms during the stop and the conversion refused", arms_refused, refused + 2);

        // Abandon a conversion with dll_rst
        abandon_conversion();
        wait_locked("after dll_rst in a conversion", edges);
        check("lock after dll_rst in a conversion", edges <= LOCK_LIMIT, 1);
        record(RELOCK_CYCLES + 10, 5, 0, 15);
        check("valid after a search from dll_rst", valid, 1);

        // Reset in the middle of the search
        search(-21.7, 0.2, 0);
        dll_rst = 1;
        #(15000);
        dll_rst = 0;
        repeat (50) @(posedge clk_line);
        #(1000);
        rst_n = 0;
        #(1);
        check("trim in rst_n", trim, MID_CODE);
        check("locked in rst_n", locked, 0);
        check("line_en in rst_n", line_en, 1);
        check_known("in rst_n during the search");
        #(9000);
        rst_n = 1;
        wait_locked("after rst_n in the search", edges);
        check("lock after rst_n in the search", edges <= LOCK_LIMIT, 1);
        check("code after rst_n in the search", near_ideal(trim), 1);
        record(RELOCK_CYCLES + 10, 4, 7, 10);

        $display("tracking steps %0d, of which %0d in the first two edges after run rose", steps, steps_in_synchroniser);
        $display("worst lock after %0d line edges", worst_lock_edges);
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
