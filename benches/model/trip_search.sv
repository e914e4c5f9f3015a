// -----------------------------------------------------------------------------
// trip_search.sv    trip ratio of each tap on the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trip_search;

    real  vdd = 1.2;
    real  fuse = 1.0e12;
    real  iread = 20.0e-6;
    real  iref = 20.0e-6;
    real  iclamp = 20.0e-6;
    real  ibias = 10.0e-6;
    logic clk = 1'b1;
    logic amp_rst_n = 1'b0;
    logic leg_en = 1'b0;
    logic cds_en = 1'b0;
    logic tap_low = 1'b0;
    logic tap_norm = 1'b1;
    logic tap_high = 1'b0;
    wire  cmp_q;

    krimar_core_model dut (
        .vdd(vdd), .vss(0.0), .clk(clk), .amp_rst_n(amp_rst_n), .leg_en(leg_en),
        .cds_en(cds_en), .tap_low(tap_low), .tap_norm(tap_norm), .tap_high(tap_high),
        .fuse(fuse), .iread(iread), .iref(iref), .iclamp(iclamp), .ibias(ibias),
        .cmp_q(cmp_q)
    );

    always #25 clk = ~clk;

    // -------------------------------------------------------------------------
    // One read as benches/offset.sp runs it
    // -------------------------------------------------------------------------

    // Each read starts from 10 ns before a clk rising edge: legs on at 20 ns,
    // reset released at 150 ns, cds_en up at 225 ns, strobe at 250 ns.
    task automatic read(input real ratio, output logic decision);
        fuse = ratio * dut.r_ref;
        leg_en = 1'b0;
        amp_rst_n = 1'b0;
        cds_en = 1'b0;
        #20 leg_en = 1'b1;
        #130 amp_rst_n = 1'b1;
        #75 cds_en = 1'b1;
        #35 decision = cmp_q;
        #40;
    endtask

    // -------------------------------------------------------------------------
    // Bisection on each tap
    // -------------------------------------------------------------------------

    task automatic search(input string name, input real ratio, output logic found);
        real lower, upper, middle;
        logic decision, lower_moved, upper_moved;
        lower = 0.8 * ratio;
        upper = 1.2 * ratio;
        lower_moved = 1'b0;
        upper_moved = 1'b0;
        repeat (24) begin
            middle = 0.5 * (lower + upper);
            read(middle, decision);
            if (decision === 1'b1) begin
                upper = middle;
                upper_moved = 1'b1;
            end else if (decision === 1'b0) begin
                lower = middle;
                lower_moved = 1'b1;
            end else begin
                $display("Error: cmp_q is unknown on the %s tap", name);
                found = 1'b0;
                return;
            end
        end
        found = lower_moved && upper_moved;
        if (found)
            $display("trip_ratio_%s = %.7f", name, 0.5 * (lower + upper));
        else
            $display("Error: the %s tap trip lies outside 0.8 to 1.2 times its ratio", name);
    endtask

    logic found_low, found_norm, found_high;

    initial begin
        void'($value$plusargs("vdd=%f",    vdd));
        void'($value$plusargs("iread=%f",  iread));
        void'($value$plusargs("iref=%f",   iref));
        void'($value$plusargs("iclamp=%f", iclamp));
        void'($value$plusargs("ibias=%f",  ibias));
        #15;
        $display("r_ref_ohm = %.3f", dut.r_ref);
        $display("temp_c = %.2f", dut.temp);
        {tap_low, tap_norm, tap_high} = 3'b100;
        search("low", dut.ratio_low, found_low);
        {tap_low, tap_norm, tap_high} = 3'b010;
        search("norm", dut.ratio_norm, found_norm);
        {tap_low, tap_norm, tap_high} = 3'b001;
        search("high", dut.ratio_high, found_high);
        if (!(found_low && found_norm && found_high))
            $fatal(1, "trip search failed");
        $finish;
    end

endmodule
