// -----------------------------------------------------------------------------
// krimar_core_model.sv    real-number model of the Krimar analog path
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module krimar_core_model (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  logic amp_rst_n,
    input  logic leg_en,
    input  logic cds_en,
    input  logic tap_low,
    input  logic tap_norm,
    input  logic tap_high,
    input  real  fuse,
    input  real  iread,
    input  real  iref,
    input  real  iclamp,
    input  real  ibias,
    output logic cmp_q
);

    // -------------------------------------------------------------------------
    // Parameters, nominal at tt and overridden by plusargs
    // -------------------------------------------------------------------------

    real temp         = 27.0;     // C
    real r_ref_27     = 3991.7;   // ohm, R_ref at 27 C
    real r_ref_tc1    = 1.44e-4;  // 1/K
    real r_ref_tc2    = 3.9e-7;   // 1/K^2
    real ratio_low    = 0.75;     // tap ratios against R_ref, switch included
    real ratio_norm   = 1.0;
    real ratio_high   = 1.5;
    real r_switch     = 903.0;    // ohm, one tap switch
    real bleed_ratio  = 4.0;      // R_b / R_ref
    real knee_ratio   = 1.7;      // R_x / R_ref
    real clamp_slope  = 1.79;     // n of the clamp in weak inversion
    real gain         = 7.45;     // latch input over (V_F - V_S), one cycle
    real input_offset = 1.4e-4;   // V at the fuse node, positive favours 1
    real memory       = 0.42;     // share of the last output kept per cycle
    real swing        = 0.66;     // V, differential output limit
    real latch_offset = 0.0;      // V at the latch input, positive favours 1
    real vdd_min      = 0.9;      // V
    real ibias_min    = 2.0e-6;   // A

    real fuse_open    = 1.0e12;   // ohm

    // -------------------------------------------------------------------------
    // Present state, read hierarchically by testbenches
    // -------------------------------------------------------------------------

    real r_ref;                   // ohm at temp
    real v_fuse;                  // V, node F
    real v_sel;                   // V, node S
    real v_out;                   // V, preamplifier output outp - outn
    real v_knee;                  // V, clamp knee I_clamp R_x

    logic phase2_live;

    initial begin
        void'($value$plusargs("temp=%f",         temp));
        void'($value$plusargs("r_ref_27=%f",     r_ref_27));
        void'($value$plusargs("r_ref_tc1=%f",    r_ref_tc1));
        void'($value$plusargs("r_ref_tc2=%f",    r_ref_tc2));
        void'($value$plusargs("ratio_low=%f",    ratio_low));
        void'($value$plusargs("ratio_norm=%f",   ratio_norm));
        void'($value$plusargs("ratio_high=%f",   ratio_high));
        void'($value$plusargs("r_switch=%f",     r_switch));
        void'($value$plusargs("bleed_ratio=%f",  bleed_ratio));
        void'($value$plusargs("knee_ratio=%f",   knee_ratio));
        void'($value$plusargs("clamp_slope=%f",  clamp_slope));
        void'($value$plusargs("gain=%f",         gain));
        void'($value$plusargs("input_offset=%f", input_offset));
        void'($value$plusargs("memory=%f",       memory));
        void'($value$plusargs("swing=%f",        swing));
        void'($value$plusargs("latch_offset=%f", latch_offset));
        r_ref = r_ref_27 * (1.0 + r_ref_tc1 * (temp - 27.0)
                                + r_ref_tc2 * (temp - 27.0) ** 2);

        // R_ref measured at temp replaces the one from its tempco
        void'($value$plusargs("r_ref=%f", r_ref));
        v_fuse = 0.0;
        v_sel = 0.0;
        v_out = 0.0;
        v_knee = 0.0;
        phase2_live = 1'b0;
        cmp_q = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Sense legs, ladder and bleeder
    // -------------------------------------------------------------------------

    // The tap ratio already holds its switch, which adds r_switch only to
    // the source resistance of S that the bleeder current sees.
    function automatic real tap_ratio();
        if (tap_high)
            return ratio_high;
        else if (tap_norm)
            return ratio_norm;
        else if (tap_low)
            return ratio_low;
        return 0.0;
    endfunction

    // Node S against node F: S is the open tap voltage I_ref R_k plus the
    // bleeder current (V_F - V_S) / R_b through R_k and the switch.
    function automatic real sel_level(input real v_f, input real v_open,
                                      input real r_source, input real r_bleed);
        return (v_open + v_f * r_source / r_bleed) / (1.0 + r_source / r_bleed);
    endfunction

    // Clamp in weak inversion above the knee: the fuse current falls below
    // I_read and node F rises by n U_T ln(I_read / I_F).
    function automatic real clamp_error(input real v_f, input real v_open,
                                        input real r_source, input real r_bleed,
                                        input real r_fuse, input real thermal);
        real v_s;
        real i_fuse;
        v_s = sel_level(v_f, v_open, r_source, r_bleed);
        i_fuse = (r_fuse < fuse_open ? v_f / r_fuse : 0.0) + (v_f - v_s) / r_bleed;
        if (i_fuse <= 0.0)
            return -1.0;
        return v_f - v_knee - clamp_slope * thermal * $ln(iread / i_fuse);
    endfunction

    always @(leg_en, tap_low, tap_norm, tap_high, fuse, iread, iref, iclamp,
             vdd, vss, r_ref) begin : analog_levels
        real r_bleed, r_source, v_open, thermal, v_linear, low, high, mid;
        r_bleed  = bleed_ratio * r_ref;
        r_source = tap_ratio() * r_ref + r_switch;
        thermal  = 8.617333e-5 * (temp + 273.15);

        if (!leg_en || tap_ratio() == 0.0) begin
            v_knee = 0.0;
            v_fuse = 0.0;
            v_sel  = 0.0;
        end else begin
            v_knee = iclamp * knee_ratio * r_ref;
            v_open = iref * tap_ratio() * r_ref;

            // fuse node below the knee, I_read shared by R_F and R_b
            if (fuse < fuse_open)
                v_linear = (iread * fuse * (r_bleed + r_source) + v_open * fuse)
                         / (fuse + r_bleed + r_source);
            else
                v_linear = 1.0e3;

            // above the knee, bisection of the clamp equation
            if (v_linear <= v_knee) begin
                v_fuse = v_linear;
            end else begin
                low  = v_knee;
                high = vdd - vss;
                repeat (48) begin
                    mid = 0.5 * (low + high);
                    if (clamp_error(mid, v_open, r_source, r_bleed, fuse, thermal) > 0.0)
                        high = mid;
                    else
                        low = mid;
                end
                v_fuse = 0.5 * (low + high);
            end
            v_sel = sel_level(v_fuse, v_open, r_source, r_bleed);
        end
    end

    // -------------------------------------------------------------------------
    // CDS preamplifier and StrongARM latch
    // -------------------------------------------------------------------------

    // A cycle counts only if the preamplifier left reset before its phi2.
    always @(negedge clk or negedge amp_rst_n)
        phase2_live <= amp_rst_n;

    always @(negedge amp_rst_n)
        v_out = 0.0;

    // lclk = clk AND cds_en fires at the clk edge that ends phi2, on the
    // output of that phi2, so the update comes first in the same step.
    always @(posedge clk) begin : amplify_and_strobe
        real v_next;
        if (!amp_rst_n) begin
            v_out = 0.0;
        end else if (phase2_live) begin
            v_next = gain * (v_fuse - v_sel + input_offset) + memory * v_out;
            if (v_next > swing)
                v_next = swing;
            if (v_next < -swing)
                v_next = -swing;
            v_out = v_next;
        end

        if (cds_en === 1'b1) begin
            if (vdd - vss < vdd_min || ibias < ibias_min)
                cmp_q <= 1'bx;
            else
                cmp_q <= (v_out + latch_offset > 0.0);
        end
    end

endmodule
