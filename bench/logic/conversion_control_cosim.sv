// Conversion control for the channel benches
`timescale 1ps/1ps

module conversion_control_cosim (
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

    logic [11:0] core_rd_code;
    logic [3:0]  core_trig_cell;
    logic        core_valid, core_done;
    logic        refresh = 1'b0;
    integer      log;

    conversion_control core (
        .clk_cnt, .rst_n, .arm, .run, .clk_line, .cmp, .captured, .rd_addr,
        .line_en, .conv_en, .ramp_rst,
        .rd_code(core_rd_code), .trig_cell(core_trig_cell),
        .valid(core_valid), .done(core_done)
    );

    // Send the readout again after every address change
    // d_cosim passes on changes only, and an edge sent in an analog step that ngspice then
    // rejects is lost for good. One picosecond of x makes every readout bit change again.
    always @(rd_addr) begin
        refresh = 1'b1;
        #1 refresh = 1'b0;
    end

    assign rd_code   = refresh ? 'x : core_rd_code;
    assign trig_cell = refresh ? 'x : core_trig_cell;
    assign valid     = refresh ? 1'bx : core_valid;
    assign done      = refresh ? 1'bx : core_done;

    // Log every value the logic drives, for the bench to compare
    initial log = $fopen("logic_outputs.txt", "w");

    always @(line_en, conv_en, ramp_rst, core_rd_code, core_trig_cell, core_valid, core_done) begin
        $fwrite(log, "%0t %b %b %b %b %b %b %b\n", $time, line_en, conv_en, ramp_rst,
                core_rd_code, core_trig_cell, core_valid, core_done);
        $fflush(log);
    end

endmodule
