// -----------------------------------------------------------------------------
// levels.sv    fuse-node levels and decisions of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module levels;

    real  fuse = 4000.0;
    logic clk = 1'b1;
    logic amp_rst_n = 1'b0;
    logic leg_en = 1'b0;
    logic cds_en = 1'b0;
    logic tap_low = 1'b0, tap_norm = 1'b1, tap_high = 1'b0;
    wire  cmp_q;

    krimar_core_model dut (
        .vdd(1.2), .vss(0.0), .clk(clk), .amp_rst_n(amp_rst_n), .leg_en(leg_en),
        .cds_en(cds_en), .tap_low(tap_low), .tap_norm(tap_norm), .tap_high(tap_high),
        .fuse(fuse), .iread(20.0e-6), .iref(20.0e-6), .iclamp(20.0e-6), .ibias(10.0e-6),
        .cmp_q(cmp_q)
    );

    always #25 clk = ~clk;

    task automatic read(input real ratio);
        fuse = ratio * dut.r_ref;
        amp_rst_n = 1'b0;
        cds_en = 1'b0;
        leg_en = 1'b1;
        #150 amp_rst_n = 1'b1;
        #75 cds_en = 1'b1;
        #35 $display("ratio %.3f: v_fuse %.6f v_sel %.6f cmp_q %b", ratio, dut.v_fuse, dut.v_sel, cmp_q);
        #40;
    endtask

    initial begin
        #5;
        $display("legs off: v_fuse %.6f", dut.v_fuse);
        read(0.9);
        read(1.1);
        read(1.0e9);
        tap_norm = 1'b0;
        tap_high = 1'b1;
        read(1.4);
        read(1.6);
        $finish;
    end

endmodule
