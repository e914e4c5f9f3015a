// -----------------------------------------------------------------------------
// krimar_seq.sv    read and margin-read sequencer of Krimar
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module krimar_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read_en,
    input  logic       margin_en,
    input  logic [1:0] tap_sel,
    input  logic       cmp_q,
    output logic       leg_en,
    output logic       amp_rst_n,
    output logic       cds_en,
    output logic       tap_low,
    output logic       tap_norm,
    output logic       tap_high,
    output logic       busy,
    output logic       data,
    output logic       data_valid,
    output logic       pass,
    output logic       pass_valid
);

    // Reset: asserted at once, released on a clock edge
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // read_en synchroniser
    // Only read_en is synchronised. margin_en and tap_sel are taken straight
    // from the pins when a read starts, two or more periods after read_en rose,
    // so they have settled and cannot split across flops.
    logic read_meta, read_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {read_sync, read_meta} <= 2'b00;
        else             {read_sync, read_meta} <= {read_meta, read_en};

    // States
    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        FLUSH   = 3'd2,
        SENSE   = 3'd3,
        CAPTURE = 3'd4
    } state_t;

    typedef enum logic [1:0] {
        STEP_NORMAL = 2'd0,
        STEP_LOW    = 2'd1,
        STEP_HIGH   = 2'd2
    } step_t;

    state_t     state;
    step_t      step;
    logic       margin;
    logic       active;

    logic last_step;
    assign last_step = !margin || step == STEP_HIGH;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            state      <= IDLE;
            step       <= STEP_NORMAL;
            margin     <= 1'b0;
            active     <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (read_sync) begin
                        state      <= SETTLE;
                        step       <= STEP_NORMAL;
                        margin     <= margin_en;
                        active     <= 1'b1;
                    end
                SETTLE:  state <= FLUSH;
                FLUSH:   state <= SENSE;
                SENSE:   state <= CAPTURE;
                CAPTURE:
                    if (!last_step) begin
                        state <= SETTLE;
                        if (step == STEP_NORMAL) step <= STEP_LOW;
                        else                     step <= STEP_HIGH;
                    end else if (read_sync) begin
                        state      <= SETTLE;
                        step       <= STEP_NORMAL;
                        margin     <= margin_en;
                    end else begin
                        state  <= IDLE;
                        step   <= STEP_NORMAL;
                        active <= 1'b0;
                    end
                default: state <= IDLE;
            endcase
        end

    // Tap select, one-hot in every state
    // A single read uses the captured tap_sel; a margin read steps normal,
    // low, high. The taps move only on the edge that enters SETTLE.
    logic [2:0] tap_next;
    logic       tap_load;

    assign tap_load = (state == IDLE || state == CAPTURE) && read_sync || state == CAPTURE && !last_step;

    always_comb begin
        if (state == CAPTURE && !last_step)
            tap_next = step == STEP_NORMAL ? 3'b001 : 3'b100;
        else if (tap_load)
            tap_next = margin_en ? 3'b010 : decode_tap(tap_sel);
        else
            tap_next = {tap_high, tap_norm, tap_low};
    end

    function automatic logic [2:0] decode_tap(input logic [1:0] choice);
        case (choice)
            2'b01:   decode_tap = 3'b001;
            2'b10:   decode_tap = 3'b100;
            default: decode_tap = 3'b010;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {tap_high, tap_norm, tap_low} <= 3'b010;
        else             {tap_high, tap_norm, tap_low} <= tap_next;

    // Preamplifier reset
    // Low in reset and for the SETTLE cycle of every read and margin step.
    // A read that drove the preamplifier into saturation leaves charge on
    // the summing nodes that a capacitive reset only sheds slowly, so each
    // read starts from the preset levels, then flushes one CDS cycle.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) amp_rst_n <= 1'b0;
        else             amp_rst_n <= !(tap_load);

    // Falling-edge registers
    // cds_en is high from mid-SENSE to mid-CAPTURE, so lclk (clk AND cds_en)
    // is one clean high half-period starting at the strobe edge. cmp_q is taken
    // half a period after the strobe.
    logic sample_low, sample_normal;

    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) begin
            cds_en        <= 1'b0;
            data          <= 1'b0;
            data_valid    <= 1'b0;
            pass          <= 1'b0;
            pass_valid    <= 1'b0;
            sample_low    <= 1'b0;
            sample_normal <= 1'b0;
        end else begin
            cds_en     <= state == SENSE;
            data_valid <= 1'b0;
            pass_valid <= 1'b0;
            if (state == CAPTURE) begin
                case (step)
                    STEP_NORMAL: begin
                        data          <= cmp_q;
                        data_valid    <= 1'b1;
                        sample_normal <= cmp_q;
                    end
                    STEP_LOW:
                        sample_low <= cmp_q;
                    default: begin
                        pass       <= sample_normal == sample_low && sample_normal == cmp_q;
                        pass_valid <= 1'b1;
                    end
                endcase
            end
        end

    // Legs and busy
    // busy covers both synchroniser stages, so the legs stay on from a
    // read_en pulse until its read has finished. It is registered from the
    // next values of those stages and of active, since an OR of the flops
    // themselves can dip where one falls as another rises on the same edge.
    logic active_next;

    always_comb begin
        active_next = active;
        if (state == IDLE && read_sync)
            active_next = 1'b1;
        else if (state == CAPTURE && last_step && !read_sync)
            active_next = 1'b0;
    end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) busy <= 1'b0;
        else             busy <= read_en | read_meta | active_next;

    assign leg_en = read_en | busy;

endmodule
