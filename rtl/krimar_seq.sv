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
    logic read_meta, read_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {read_sync, read_meta} <= 2'b00;
        else             {read_sync, read_meta} <= {read_meta, read_en};

    // Read mode
    // margin_en and tap_sel are registered on every rising edge, and a read
    // takes its taps and margin flag from this register, a period after it
    // sampled the pins. A pin that moves at that edge can leave each bit old
    // or new, but every code is a whole mode, so the taps stay one-hot.
    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_LOW    = 2'b01;
    localparam logic [1:0] MODE_HIGH   = 2'b10;
    localparam logic [1:0] MODE_MARGIN = 2'b11;

    logic [1:0] mode;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)    mode <= MODE_NORMAL;
        else if (margin_en) mode <= MODE_MARGIN;
        else                mode <= tap_sel == 2'b11 ? MODE_NORMAL : tap_sel;

    function automatic logic [2:0] decode_tap(input logic [1:0] choice);
        case (choice)
            MODE_LOW:  decode_tap = 3'b001;
            MODE_HIGH: decode_tap = 3'b100;
            default:   decode_tap = 3'b010;
        endcase
    endfunction

    // States
    // The low bit is amp_rst_n. It is low only in the two SETTLE periods and
    // in RESET, which lasts until the first edge after the reset is released,
    // so the preamplifier reset comes straight from a flop. SETTLE lasts two
    // periods because an open fuse read before leaves the read pin at the
    // bench rail and the ladder lifted by the bleeder, and both must have
    // settled before the reset ends and FLUSH samples the inputs.
    typedef enum logic [2:0] {
        RESET      = 3'b000,
        IDLE       = 3'b001,
        SETTLE     = 3'b010,
        SETTLE_END = 3'b110,
        FLUSH      = 3'b011,
        SENSE      = 3'b111,
        CAPTURE    = 3'b101
    } state_t;

    state_t state, state_next;
    logic   margin;
    logic   last_step;

    assign last_step = !margin || tap_high;
    assign amp_rst_n = state[0];

    always_comb
        case (state)
            RESET, IDLE: state_next = state_t'(read_sync ? SETTLE : IDLE);
            SETTLE:      state_next = SETTLE_END;
            SETTLE_END:  state_next = FLUSH;
            FLUSH:       state_next = SENSE;
            SENSE:       state_next = CAPTURE;
            CAPTURE:     state_next = state_t'(read_sync || !last_step ? SETTLE : IDLE);
            default:     state_next = IDLE;
        endcase

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) state <= RESET;
        else             state <= state_next;

    // Taps, one-hot in every state
    // They move only on the edge that enters SETTLE. A read loads them from
    // the mode register, and a margin read then steps normal, low, high.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            margin                        <= 1'b0;
            {tap_high, tap_norm, tap_low} <= 3'b010;
        end else if (state_next == SETTLE) begin
            if (state == CAPTURE && !last_step)
                {tap_high, tap_norm, tap_low} <= {tap_low, 1'b0, tap_norm};
            else begin
                margin                        <= mode == MODE_MARGIN;
                {tap_high, tap_norm, tap_low} <= decode_tap(mode);
            end
        end

    // Falling-edge registers
    // cds_en is high from mid-SENSE to mid-CAPTURE, so lclk (clk AND cds_en)
    // is one clean high half-period starting at the strobe edge. cmp_q is
    // taken on the falling edge that ends the strobe, where cds_en falls. The
    // normal-tap result of a margin read is kept in data until pass is formed.
    logic sample_low;
    logic data_step;

    assign data_step = !margin || tap_norm;

    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) begin
            cds_en     <= 1'b0;
            data       <= 1'b0;
            data_valid <= 1'b0;
            pass       <= 1'b0;
            pass_valid <= 1'b0;
            sample_low <= 1'b0;
        end else begin
            cds_en     <= state == SENSE;
            data_valid <= cds_en && data_step;
            pass_valid <= cds_en && margin && tap_high;
            if (cds_en && data_step)
                data <= cmp_q;
            if (cds_en && margin && tap_low)
                sample_low <= cmp_q;
            if (cds_en && margin && tap_high)
                pass <= data == sample_low && data == cmp_q;
        end

    // Legs and busy
    // busy covers both synchroniser stages, so the legs stay on from a
    // read_en pulse until its read has finished. It is registered from the
    // next values of those stages and of the state, since an OR of the flops
    // themselves can dip where one falls as another rises on the same edge.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) busy <= 1'b0;
        else             busy <= read_en | read_meta | state_next != IDLE;

    assign leg_en = read_en | busy;

endmodule
