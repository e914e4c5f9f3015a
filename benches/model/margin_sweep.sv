// -----------------------------------------------------------------------------
// margin_sweep.sv    margin-read decisions of the model over fuse ratios
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module margin_sweep;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic read_en = 1'b0;
    logic margin_en = 1'b1;
    logic [1:0] tap_sel = 2'b00;
    real  fuse = 1.0e12;
    wire  cmp_q, leg_en, amp_rst_n, cds_en, tap_low, tap_norm, tap_high;
    wire  busy, data, data_valid, pass, pass_valid;

    krimar_seq sequencer (
        .clk(clk), .rst_n(rst_n), .read_en(read_en), .margin_en(margin_en), .tap_sel(tap_sel),
        .cmp_q(cmp_q), .leg_en(leg_en), .amp_rst_n(amp_rst_n), .cds_en(cds_en),
        .tap_low(tap_low), .tap_norm(tap_norm), .tap_high(tap_high), .busy(busy),
        .data(data), .data_valid(data_valid), .pass(pass), .pass_valid(pass_valid)
    );

    krimar_core_model core (
        .vdd(1.2), .vss(0.0), .clk(clk), .amp_rst_n(amp_rst_n), .leg_en(leg_en),
        .cds_en(cds_en), .tap_low(tap_low), .tap_norm(tap_norm), .tap_high(tap_high),
        .fuse(fuse), .iread(20.0e-6), .iref(20.0e-6), .iclamp(20.0e-6), .ibias(10.0e-6),
        .cmp_q(cmp_q)
    );

    always #25 clk = ~clk;

    // Data bit at data_valid, pass bit at pass_valid
    logic data_seen;

    always @(negedge clk)
        if (data_valid)
            data_seen = data;

    task automatic margin_read(input real ratio);
        fuse = ratio * core.r_ref;
        data_seen = 1'bx;
        @(negedge clk) read_en = 1'b1;
        repeat (2) @(negedge clk);
        read_en = 1'b0;
        fork : wait_pass
            begin
                do @(negedge clk); while (!pass_valid);
                $display("ratio %.3f: data %b pass %b", ratio, data_seen, pass);
                disable wait_pass;
            end
            begin
                repeat (60) @(negedge clk);
                $display("Error: no pass_valid at ratio %.3f", ratio);
                disable wait_pass;
            end
        join
        wait (!busy);
        repeat (2) @(negedge clk);
    endtask

    initial begin
        real step, ratio;
        step = 0.025;
        void'($value$plusargs("step=%f", step));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        ratio = 0.5;
        while (ratio <= 2.0 + 1e-9) begin
            margin_read(ratio);
            ratio = ratio + step;
        end
        $finish;
    end

endmodule
