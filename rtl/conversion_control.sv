// Conversion control
`timescale 1ps/1ps

module conversion_control #(
    parameter int STOP_CYCLES = 1,
    parameter int SETTLE_CYCLES = 112,
    parameter int RELOCK_CYCLES = 40,
    parameter int ACQUIRE_CYCLES = 32,
    parameter int WAIT_BIT4 = 19,
    parameter int WAIT_BIT3 = 16,
    parameter int WAIT_BIT2 = 13,
    parameter int WAIT_BIT1 = 10,
    parameter int WAIT_BIT0 = 6,
    parameter int VOTES = 3,
    parameter int TRACK_CYCLES = 64,
    parameter int TRACK_DOWN = 56,
    parameter int TRACK_UP = 8
) (
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic        dll_rst,
    input  logic        arm,
    input  logic        run,
    input  logic        clk_line,
    input  logic        late,
    input  logic [15:0] cmp,
    input  logic [15:0] captured,
    input  logic [3:0]  rd_addr,
    output logic        line_en,
    output logic        conv_en,
    output logic        ramp_rst,
    output logic        arm_ready,
    output logic        locked,
    output logic [5:0]  trim,
    output logic [11:0] rd_code,
    output logic [3:0]  trig_cell,
    output logic        valid,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, RECORD, STOP, SETTLE, COUNT} state_t;

    // Relock and four turns, plus one: record_relocked reads the count two line edges after the
    // record's last edge, when it holds one more cycle than at that edge
    localparam int RELOCK_COUNT = RELOCK_CYCLES + 4 + 1;
    localparam int RELOCK_BITS = $clog2(RELOCK_COUNT + 1);
    localparam int RECORD_MIN = 3;
    localparam int READY_MIN = 4;
    localparam int LOW_BITS = $clog2((STOP_CYCLES > READY_MIN ? STOP_CYCLES : READY_MIN) + 1);
    localparam int MID_CODE = 32;

    logic                   reset_n;
    logic [1:0]             count_reset;
    logic [1:0]             line_reset;
    logic                   count_rst_n;
    logic                   line_rst_n;

    state_t                 state;
    logic [1:0]             run_sync;
    logic [2:0]             arm_sync;
    logic [1:0]             locked_sync;
    logic [1:0]             latched_sync;
    logic                   arm_start;
    logic                   start_record;
    logic                   end_record;
    logic                   end_stop;
    logic                   end_settle;
    logic                   end_count;
    logic                   count_last;
    logic                   settle_last;
    logic                   count_clear;
    logic                   count_step;
    logic [11:0]            count;
    logic [LOW_BITS-1:0]    count_low;
    logic [11:0]            gray;
    logic                   clear;
    logic [11:0]            code [16];
    logic [15:0]            latched;
    logic                   converted;

    logic [2:0]             run_line;
    logic [1:0]             ready_line;
    logic [1:0]             turns;
    logic                   turns_full;
    logic [RELOCK_BITS-1:0] line_cycles;
    logic                   line_idle_n;
    logic                   relocked;
    logic                   record_relocked;

    logic                   late_sample;
    logic [2:0]             probe;
    logic [6:0]             line_count;
    logic [6:0]             search_limit;
    logic                   late_majority;
    logic                   track_enable;
    logic [7:0]             late_count;
    logic [7:0]             late_total;

    // Synchronise the release of either reset to each clock
    // Both resets assert at once. dll_rst also sets line_en through the counter-clock reset, so the
    // line's clock runs and releases the search's reset.
    assign reset_n = rst_n && !dll_rst;

    always_ff @(posedge clk_cnt or negedge reset_n)
        if (!reset_n) count_reset <= 2'b00;
        else          count_reset <= {count_reset[0], 1'b1};

    always_ff @(posedge clk_line or negedge reset_n)
        if (!reset_n) line_reset <= 2'b00;
        else          line_reset <= {line_reset[0], 1'b1};

    assign count_rst_n = count_reset[1];
    assign line_rst_n = line_reset[1];

    // Synchronise run, arm, locked and the end of capture to the counter clock
    always_ff @(posedge clk_cnt or negedge count_rst_n)
        if (!count_rst_n) begin
            run_sync     <= '0;
            arm_sync     <= '0;
            locked_sync  <= '0;
            latched_sync <= '0;
        end else begin
            run_sync     <= {run_sync[0], run};
            arm_sync     <= {arm_sync[1:0], arm};
            locked_sync  <= {locked_sync[0], locked};
            latched_sync <= {latched_sync[0], &latched};
        end

    // Start a record on an arm that the run latch took
    // A trigger within a count or two of arm can clear run before its synchroniser sees it. An arm
    // edge while arm_ready has been high for the whole synchroniser delay was taken by the latch,
    // so it starts the record too.
    assign arm_start = arm_sync[1] && !arm_sync[2] && arm_ready && count_low >= LOW_BITS'(READY_MIN);

    // Decide the sequencer's steps
    // count is cleared on entering IDLE (arm_ready is low then), RECORD and STOP, and goes no further
    // than their limits there, so its low bits serve those compares.
    assign count_low    = count[LOW_BITS-1:0];
    assign start_record = state == IDLE && locked_sync[1] && (run_sync[1] || arm_start);
    assign end_record   = state == RECORD && !run_sync[1] && count_low >= LOW_BITS'(RECORD_MIN);
    assign end_stop     = state == STOP && count_low == LOW_BITS'(STOP_CYCLES - 1);
    assign end_settle   = state == SETTLE && settle_last;
    assign end_count    = state == COUNT && (latched_sync[1] || count_last);

    // Flag the last count of SETTLE and of COUNT a cycle ahead
    // This keeps the 12-bit compares off the paths into count and the sequencer.
    always_ff @(posedge clk_cnt or negedge count_rst_n)
        if (!count_rst_n) begin
            settle_last <= 1'b0;
            count_last  <= 1'b0;
        end else begin
            settle_last <= state == SETTLE && count == 12'(SETTLE_CYCLES - 2);
            count_last  <= state == COUNT && count == 12'hffe;
        end

    // Count the conversion, and the waits of the other states
    // While idle, count holds the age of arm_ready; in RECORD it gives run time to pass its
    // synchroniser after an arm start. One clear and one step keep the counter's carry path short.
    assign count_clear = start_record || end_record || end_stop || end_settle || (state == IDLE && !arm_ready);
    assign count_step  = state == STOP || state == SETTLE || state == COUNT
                         || (state == RECORD && count_low < LOW_BITS'(RECORD_MIN))
                         || (state == IDLE && count_low < LOW_BITS'(READY_MIN));

    always_ff @(posedge clk_cnt or negedge count_rst_n)
        if (!count_rst_n)     count <= '0;
        else if (count_clear) count <= '0;
        else if (count_step)  count <= count + 1'b1;

    // Sequence the stop and the conversion
    always_ff @(posedge clk_cnt or negedge count_rst_n) begin
        if (!count_rst_n) begin
            state     <= IDLE;
            clear     <= 1'b1;
            line_en   <= 1'b1;
            conv_en   <= 1'b0;
            ramp_rst  <= 1'b1;
            arm_ready <= 1'b0;
            done      <= 1'b0;
            valid     <= 1'b0;
            converted <= 1'b0;
        end else begin
            arm_ready <= state == IDLE && locked_sync[1] && !start_record;
            if (start_record) begin
                state <= RECORD;
                done  <= 1'b0;
                valid <= 1'b0;
                clear <= 1'b1;
            end
            if (end_record) state <= STOP;

            // Gate the line once the last window has closed
            if (end_stop) begin
                state   <= SETTLE;
                line_en <= 1'b0;
                conv_en <= 1'b1;
            end

            // Take valid from the line's counts, which stand still while its clock is gated
            if (end_settle) begin
                state    <= COUNT;
                clear    <= 1'b0;
                ramp_rst <= 1'b0;
                valid    <= turns_full && (record_relocked || !converted);
            end

            if (end_count) begin
                state     <= IDLE;
                done      <= 1'b1;
                converted <= 1'b1;
                line_en   <= 1'b1;
                conv_en   <= 1'b0;
                ramp_rst  <= 1'b1;
            end

            // Leave an unused state code
            if (state > COUNT) state <= IDLE;
        end
    end

    // Register the Gray count
    always_ff @(posedge clk_cnt or negedge count_rst_n)
        if (!count_rst_n)        gray <= '0;
        else if (state == COUNT) gray <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
        else                     gray <= '0;

    // Latch each cell on its comparator edge
    genvar sample;
    for (sample = 0; sample < 16; sample = sample + 1) begin : capture
        always_ff @(posedge cmp[sample] or posedge clear)
            if (clear) begin
                code[sample]    <= '0;
                latched[sample] <= 1'b0;
            end else if (!latched[sample]) begin
                code[sample]    <= gray;
                latched[sample] <= 1'b1;
            end
    end

    // Synchronise run and the idle state to the line clock, and sample late
    // late changes mid-cycle and stands at every rising edge, so one flop takes it there and the
    // search reads it a cycle later, whatever the arbiter's delay.
    always_ff @(posedge clk_line or negedge line_rst_n)
        if (!line_rst_n) begin
            run_line    <= '0;
            ready_line  <= '0;
            late_sample <= 1'b0;
        end else begin
            run_line    <= {run_line[1:0], run};
            ready_line  <= {ready_line[0], arm_ready};
            late_sample <= late;
        end

    // Count line turns from the synchronised rise of run
    // The count holds after the stop and clears while the channel waits for arm, so a record whose
    // run never reached this synchroniser reads no turns.
    always_ff @(posedge clk_line or negedge line_rst_n)
        if (!line_rst_n)                      turns <= '0;
        else if (run_line[1] && !run_line[2]) turns <= 2'd1;
        else if (run_line[1])                 turns <= turns_full ? turns : turns + 1'b1;
        else if (ready_line[1])               turns <= '0;

    assign turns_full = &turns;

    // Count reference cycles since the line restarted
    // The count is held in reset while the ramp runs. The line's clock is gated then, so neither edge
    // of this reset meets a clk_line edge.
    assign line_idle_n = line_rst_n && ramp_rst;

    always_ff @(posedge clk_line or negedge line_idle_n)
        if (!line_idle_n)   line_cycles <= '0;
        else if (!relocked) line_cycles <= line_cycles + 1'b1;

    assign relocked = line_cycles == RELOCK_BITS'(RELOCK_COUNT);

    // Note whether the line had relocked at the stop
    always_ff @(posedge clk_line or negedge line_rst_n)
        if (!line_rst_n)        record_relocked <= 1'b0;
        else if (run_line[1])   record_relocked <= relocked;
        else if (ready_line[1]) record_relocked <= 1'b0;

    // Pick the wait before each bit's decision
    always_comb
        case (probe)
            3'd5:    search_limit = 7'(ACQUIRE_CYCLES);
            3'd4:    search_limit = 7'(WAIT_BIT4);
            3'd3:    search_limit = 7'(WAIT_BIT3);
            3'd2:    search_limit = 7'(WAIT_BIT2);
            3'd1:    search_limit = 7'(WAIT_BIT1);
            default: search_limit = 7'(WAIT_BIT0);
        endcase

    assign late_total = late_count + 8'(late_sample);
    assign late_majority = {late_total, 1'b0} > 9'(VOTES);

    // Track only while idle, with the line relocked and run low
    assign track_enable = ready_line[1] && !run_line[1] && relocked;

    // Search the trim code, then track it
    // line_count times each bit's wait and then each tracking window, and late_count counts late
    // in both. A bit is decided on the last VOTES samples of its wait, so the wait counts to the
    // decision. A late line is too long, so a late majority clears the bit under test.
    always_ff @(posedge clk_line or negedge line_rst_n) begin
        if (!line_rst_n) begin
            trim       <= 6'(MID_CODE);
            locked     <= 1'b0;
            probe      <= 3'd5;
            line_count <= '0;
            late_count <= '0;
        end else if (!locked) begin
            if (line_count == search_limit - 1'b1) begin
                trim[probe] <= !late_majority;
                if (probe == 0) begin
                    locked <= 1'b1;
                end else begin
                    trim[probe - 1'b1] <= 1'b1;
                    probe              <= probe - 1'b1;
                end
                line_count <= '0;
                late_count <= '0;
            end else begin
                line_count <= line_count + 1'b1;
                if (line_count >= search_limit - 7'(VOTES)) late_count <= late_total;
            end
        end else if (!track_enable) begin
            line_count <= '0;
            late_count <= '0;
        end else if (line_count == 7'(TRACK_CYCLES - 1)) begin
            if (late_total >= 8'(TRACK_DOWN) && trim != 6'd0)
                trim <= trim - 1'b1;
            else if (late_total <= 8'(TRACK_UP) && trim != 6'd63)
                trim <= trim + 1'b1;
            line_count <= '0;
            late_count <= '0;
        end else begin
            line_count <= line_count + 1'b1;
            late_count <= late_total;
        end
    end

    // Encode the newest cell
    always_comb begin
        trig_cell = '0;
        for (int index = 0; index < 16; index++)
            if (captured[index] && !captured[(index + 1) % 16])
                trig_cell = 4'(index);
    end

    // Read out in binary
    logic [11:0] selected;

    assign selected = code[rd_addr];

    always_comb begin
        rd_code[11] = selected[11];
        for (int bit_index = 10; bit_index >= 0; bit_index--)
            rd_code[bit_index] = rd_code[bit_index + 1] ^ selected[bit_index];
    end

endmodule
