// Conversion control
`timescale 1ps/1ps

module conversion_control #(
    parameter int STOP_CYCLES = 1,
    parameter int SETTLE_CYCLES = 112,
    parameter int RELOCK_CYCLES = 40
) (
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic        arm,
    input  logic        run,
    input  logic        clk_line,
    input  logic [15:0] cmp,
    input  logic [15:0] captured,
    input  logic [3:0]  rd_addr,
    output logic        line_en,
    output logic        conv_en,
    output logic        ramp_rst,
    output logic [11:0] rd_code,
    output logic [3:0]  trig_cell,
    output logic        valid,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, RECORD, STOP, SETTLE, COUNT} state_t;

    state_t      state;
    logic [1:0]  run_sync;
    logic [11:0] count;
    logic [11:0] gray;
    logic [7:0]  wait_count;
    logic        clear;
    logic [11:0] code [16];
    logic [15:0] latched;
    logic [1:0]  turns;
    logic        turns_full;
    logic [7:0]  line_cycles;
    logic        line_idle_n;
    logic        relocked;
    logic [1:0]  relocked_sync;
    logic        converted;

    // Synchronise run
    always_ff @(posedge clk_cnt or negedge rst_n)
        if (!rst_n) run_sync <= 2'b00;
        else        run_sync <= {run_sync[0], run};

    // Sequence the stop and the conversion
    always_ff @(posedge clk_cnt or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            count      <= '0;
            clear      <= 1'b1;
            line_en    <= 1'b1;
            conv_en    <= 1'b0;
            ramp_rst   <= 1'b1;
            done       <= 1'b0;
            valid      <= 1'b0;
            converted  <= 1'b0;
        end else begin
            case (state)
                IDLE: if (run_sync[1]) begin
                    state <= RECORD;
                    done  <= 1'b0;
                    valid <= 1'b0;
                    clear <= 1'b1;
                end
                RECORD: if (!run_sync[1]) begin
                    state      <= STOP;
                    wait_count <= '0;
                    valid      <= turns_full && (relocked_sync[1] || !converted);
                end
                // Wait for the last window to close before the clock is gated
                STOP: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == STOP_CYCLES - 1) begin
                        state      <= SETTLE;
                        wait_count <= '0;
                        line_en    <= 1'b0;
                        conv_en    <= 1'b1;
                    end
                end
                SETTLE: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == SETTLE_CYCLES - 1) begin
                        state    <= COUNT;
                        count    <= '0;
                        clear    <= 1'b0;
                        ramp_rst <= 1'b0;
                    end
                end
                COUNT: begin
                    count <= count + 1'b1;
                    if (&latched || &count) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        converted <= 1'b1;
                        line_en   <= 1'b1;
                        conv_en  <= 1'b0;
                        ramp_rst <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // Register the Gray count
    always_ff @(posedge clk_cnt or negedge rst_n)
        if (!rst_n)              gray <= '0;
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

    // Count line turns since arm
    always_ff @(posedge clk_line or posedge arm)
        if (arm)                    turns <= '0;
        else if (run && !turns_full) turns <= turns + 1'b1;

    assign turns_full = &turns;

    // Count reference cycles since the line was let run again
    // After a conversion the held control voltage has drifted, so a record is valid only once
    // the line has relocked and then run the four turns that its 16 cells span. After reset the
    // line locks from dll_rst, which the user times.
    assign line_idle_n = rst_n && line_en;

    always_ff @(posedge clk_line or negedge line_idle_n)
        if (!line_idle_n)   line_cycles <= '0;
        else if (!relocked) line_cycles <= line_cycles + 1'b1;

    assign relocked = line_cycles == 8'(RELOCK_CYCLES + 4);

    always_ff @(posedge clk_cnt or negedge rst_n)
        if (!rst_n) relocked_sync <= 2'b00;
        else        relocked_sync <= {relocked_sync[0], relocked};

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
