// -----------------------------------------------------------------------------
// krimar_seq_reset_tb.sv    known outputs after reset, RTL and cells
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module krimar_seq_reset_tb;

    localparam real PERIOD   = 50.0;
    localparam int  OUTPUTS  = 11;
    localparam int  SAMPLED  = 34;

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       read_en, margin_en, cmp_q;
    logic [1:0] tap_sel;

    logic [OUTPUTS-1:0] rtl_out, cell_out;

    always #(PERIOD / 2) clk = !clk;

    krimar_seq rtl (
        .clk        (clk),
        .rst_n      (rst_n),
        .read_en    (read_en),
        .margin_en  (margin_en),
        .tap_sel    (tap_sel),
        .cmp_q      (cmp_q),
        .leg_en     (rtl_out[0]),
        .amp_rst_n  (rtl_out[1]),
        .cds_en     (rtl_out[2]),
        .tap_low    (rtl_out[3]),
        .tap_norm   (rtl_out[4]),
        .tap_high   (rtl_out[5]),
        .busy       (rtl_out[6]),
        .data       (rtl_out[7]),
        .data_valid (rtl_out[8]),
        .pass       (rtl_out[9]),
        .pass_valid (rtl_out[10])
    );

    krimar_seq_cells cells (
        .clk        (clk),
        .rst_n      (rst_n),
        .read_en    (read_en),
        .margin_en  (margin_en),
        .tap_sel    (tap_sel),
        .cmp_q      (cmp_q),
        .leg_en     (cell_out[0]),
        .amp_rst_n  (cell_out[1]),
        .cds_en     (cell_out[2]),
        .tap_low    (cell_out[3]),
        .tap_norm   (cell_out[4]),
        .tap_high   (cell_out[5]),
        .busy       (cell_out[6]),
        .data       (cell_out[7]),
        .data_valid (cell_out[8]),
        .pass       (cell_out[9]),
        .pass_valid (cell_out[10])
    );

    // -------------------------------------------------------------------------
    // Counting known bits
    // -------------------------------------------------------------------------

    string names[OUTPUTS] = '{"leg_en", "amp_rst_n", "cds_en", "tap_low", "tap_norm",
                              "tap_high", "busy", "data", "data_valid", "pass",
                              "pass_valid"};
    int    known   = 0;
    int    checked = 0;
    int    seed    = 20260101;

    task automatic count_known(input string view, input logic [OUTPUTS-1:0] value);
        for (int i = 0; i < OUTPUTS; i++) begin
            checked++;
            if (value[i] === 1'b0 || value[i] === 1'b1) known++;
            else $display("FAIL %s.%s is %b at %0.1f ns", view, names[i], value[i], $realtime);
        end
    endtask

    task automatic sample();
        count_known("rtl", rtl_out);
        count_known("cells", cell_out);
    endtask

    task automatic toggle_inputs(input bit with_read);
        margin_en = $random(seed);
        tap_sel   = $random(seed);
        cmp_q     = $random(seed);
        if (with_read) read_en = $random(seed);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        // Power-up: reset and inputs unknown, clock running
        rst_n     = 1'bx;
        read_en   = 1'bx;
        margin_en = 1'bx;
        tap_sel   = 2'bxx;
        cmp_q     = 1'bx;
        repeat (3) @(posedge clk);

        // Reset asserted between edges, inputs still unknown
        #(PERIOD / 3);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);

        // Inputs toggling in reset
        repeat (8) begin
            #(PERIOD / 2 - 3);
            toggle_inputs(1'b1);
        end

        // Release 1 ns after a rising edge, read_en low
        @(posedge clk);
        read_en = 1'b0;
        #1;
        rst_n = 1'b1;

        // Idle, then a margin read and a single read, sampled twice a period
        for (int period = 0; period < SAMPLED; period++) begin
            if (period == 6) begin
                margin_en = 1'b1;
                read_en   = 1'b1;
            end
            if (period == 8) read_en = 1'b0;
            if (period == 24) begin
                margin_en = 1'b0;
                read_en   = 1'b1;
            end
            if (period == 25) read_en = 1'b0;
            @(negedge clk);
            #1;
            sample();
            cmp_q = $random(seed);
            @(posedge clk);
            #1;
            sample();
            if (read_en === 1'b0 && period % 3 == 0) tap_sel = $random(seed);
        end

        $display("known_bits = %0d", known);
        $display("checked_bits = %0d", checked);
        $display("known_fraction = %0.6f", real'(known) / checked);
        $finish;
    end

endmodule
