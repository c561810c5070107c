// Conversion control for the channel benches
`timescale 1ps/1ps

module conversion_control_cosim (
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

    logic [11:0] core_rd_code;
    logic [3:0]  core_trig_cell;
    logic        core_valid, core_done;
    logic        refresh = 1'b0;
    integer      log;
    integer      locked_trim;
    integer      trim_file;
    logic        code_given = 1'b0;

    conversion_control core (
        .clk_cnt, .rst_n, .dll_rst, .arm, .run, .clk_line, .late, .cmp, .captured, .rd_addr,
        .line_en, .conv_en, .ramp_rst, .arm_ready, .locked, .trim,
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

    always @(line_en, conv_en, ramp_rst, arm_ready, locked, trim, core_rd_code, core_trig_cell, core_valid, core_done) begin
        $fwrite(log, "%0t %b %b %b %b %b %b %b %b %b %b\n", $time, line_en, conv_en, ramp_rst, arm_ready, locked,
                trim, core_rd_code, core_trig_cell, core_valid, core_done);
        $fflush(log);
    end

    // Start locked when a code is given
    // The code comes from +locked_trim=N, or else from locked_trim.txt in the run folder; ngspice
    // lowercases the netlist, so the plusarg's name must stay lowercase. trim holds the code while
    // rst_n is low, as .ic holds the loop capacitor, and locked rises with rst_n. Both are held until
    // the line's reset synchroniser has let go and one line edge has passed, and the search then
    // tracks from there as after its own search.
    initial begin
        if ($value$plusargs("locked_trim=%d", locked_trim)) begin
            code_given = 1'b1;
        end else begin
            trim_file = $fopen("locked_trim.txt", "r");
            if (trim_file != 0) begin
                code_given = $fscanf(trim_file, "%d", locked_trim) == 1;
                $fclose(trim_file);
                if (!code_given) $fatal(1, "conversion_control_cosim: locked_trim.txt holds no code");
            end
        end
        if (code_given && ($isunknown(locked_trim) || locked_trim < 0 || locked_trim > 63))
            $fatal(1, "conversion_control_cosim: locked trim code %0d is not a code from 0 to 63", locked_trim);
        if (code_given) begin
            $display("conversion_control_cosim: starting locked on trim code %0d", locked_trim);
            forever begin
                force core.trim = 6'(locked_trim);
                wait (rst_n === 1'b1);
                force core.locked = 1'b1;
                wait (core.line_rst_n === 1'b1);
                @(posedge clk_line);
                @(negedge clk_line);
                release core.trim;
                release core.locked;
                @(negedge rst_n);
            end
        end
    end

endmodule
