// -----------------------------------------------------------------------------
// krimar_seq_tb.sv    sequencer self-checks around the analog path model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module krimar_seq_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real PERIOD      = 50.0;
    localparam real LOW_RATIO   = 0.75;
    localparam real NORM_RATIO  = 1.0;
    localparam real HIGH_RATIO  = 1.5;
    localparam real INTACT      = 0.02;
    localparam real OPEN        = 1.0e6;
    localparam real OPEN_OHM    = 1.0e12;
    localparam real TOLERANCE   = 0.01;
    localparam real NEAR_EDGE   = 0.1;
    localparam real WATCHDOG_NS = 2.0e6;

    // Read step: SETTLE (two periods), FLUSH, SENSE, CAPTURE
    localparam int SETTLE_PERIODS = 2;
    localparam int STEP           = SETTLE_PERIODS + 3;
    localparam int MARGIN_READ    = 3 * STEP;

    localparam logic [2:0] TAP_LOW  = 3'b001;
    localparam logic [2:0] TAP_NORM = 3'b010;
    localparam logic [2:0] TAP_HIGH = 3'b100;

    // -------------------------------------------------------------------------
    // Pins and supplies
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       read_en = 1'b0;
    logic       margin_en = 1'b0;
    logic [1:0] tap_sel = 2'b00;
    logic       cmp_q;
    logic       leg_en, amp_rst_n, cds_en, tap_low, tap_norm, tap_high;
    logic       busy, data, data_valid, pass, pass_valid;

    real vdd    = 1.2;
    real vss    = 0.0;
    real fuse   = OPEN_OHM;
    real iread  = 20.0e-6;
    real iref   = 20.0e-6;
    real iclamp = 20.0e-6;
    real ibias  = 10.0e-6;

    always #(PERIOD / 2) clk = !clk;

    krimar_seq dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .read_en    (read_en),
        .margin_en  (margin_en),
        .tap_sel    (tap_sel),
        .cmp_q      (cmp_q),
        .leg_en     (leg_en),
        .amp_rst_n  (amp_rst_n),
        .cds_en     (cds_en),
        .tap_low    (tap_low),
        .tap_norm   (tap_norm),
        .tap_high   (tap_high),
        .busy       (busy),
        .data       (data),
        .data_valid (data_valid),
        .pass       (pass),
        .pass_valid (pass_valid)
    );

    krimar_core_model core (
        .vdd       (vdd),
        .vss       (vss),
        .clk       (clk),
        .amp_rst_n (amp_rst_n),
        .leg_en    (leg_en),
        .cds_en    (cds_en),
        .tap_low   (tap_low),
        .tap_norm  (tap_norm),
        .tap_high  (tap_high),
        .fuse      (fuse),
        .iread     (iread),
        .iref      (iref),
        .iclamp    (iclamp),
        .ibias     (ibias),
        .cmp_q     (cmp_q)
    );

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------

    int checks = 0;
    int passed = 0;

    task automatic check(input string name, input bit ok);
        checks++;
        if (ok) passed++;
        else    $display("FAIL %s at %0.1f ns", name, $realtime);
    endtask

    function automatic bit near(input real value, input real target);
        return value > target - TOLERANCE && value < target + TOLERANCE;
    endfunction

    function automatic logic [2:0] taps();
        return {tap_high, tap_norm, tap_low};
    endfunction

    function automatic bit one_hot(input logic [2:0] value);
        return value === TAP_LOW || value === TAP_NORM || value === TAP_HIGH;
    endfunction

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    real        valid_rise  = -1.0;
    real        pass_rise   = -1.0;
    real        settle_fall = -1.0;
    real        settle_rise = -1.0;
    real        legs_rise   = -1.0;
    real        enable_edge = -1.0;
    real        enable_rise = -1.0;

    real        valid_times[$];
    logic       valid_data[$];
    real        pass_times[$];
    logic       pass_bits[$];
    logic [2:0] strobe_taps[$];
    bit         strobe_settled[$];
    bit         strobe_legs[$];
    int         tap_faults  = 0;
    int         tap_moves   = 0;
    int         busy_falls  = 0;
    real        last_rise   = -1.0;

    // One-hot taps, just after every clock edge
    // Only the first ten faults are printed; each scenario counts them in
    // its own check.
    always @(clk) begin
        #(TOLERANCE);
        if (!one_hot(taps())) begin
            tap_faults++;
            if (tap_faults <= 10)
                $display("taps not one-hot at %0.2f ns: %b", $realtime, taps());
        end
    end

    // Taps move only on the rising edge that enters SETTLE, or in reset
    always @(posedge clk) last_rise = $realtime;

    always @(tap_low or tap_norm or tap_high) begin
        #(TOLERANCE / 10);
        if (rst_n !== 1'b0 && !(near($realtime, last_rise) && amp_rst_n === 1'b0)) begin
            tap_moves++;
            if (tap_moves <= 10)
                $display("taps moved outside a SETTLE edge at %0.2f ns: %b", $realtime, taps());
        end
    end

    // Valid widths
    always @(posedge data_valid) valid_rise = $realtime;
    always @(posedge pass_valid) pass_rise = $realtime;

    always @(negedge data_valid)
        if (valid_rise >= 0.0) begin
            check("data_valid_width", near($realtime - valid_rise, PERIOD));
            valid_rise = -1.0;
        end

    always @(negedge pass_valid)
        if (pass_rise >= 0.0) begin
            check("pass_valid_width", near($realtime - pass_rise, PERIOD));
            pass_rise = -1.0;
        end

    // Results, taken mid-pulse on the rising edge
    always @(posedge clk) begin
        if (data_valid === 1'b1) begin
            valid_times.push_back(valid_rise);
            valid_data.push_back(data);
        end
        if (pass_valid === 1'b1) begin
            pass_times.push_back(pass_rise);
            pass_bits.push_back(pass);
        end
    end

    // Strobes
    // A strobe is lclk rising, clk with cds_en high. The preamplifier must have
    // left reset two periods before it after two periods in reset, and the legs
    // must have been on for the four periods ahead of SENSE.
    always @(negedge amp_rst_n) settle_fall = $realtime;
    always @(posedge amp_rst_n) settle_rise = $realtime;
    always @(posedge leg_en)    legs_rise   = $realtime;
    // Zero-width dips, where one flop of busy falls and another rises on the
    // same edge, are ordering effects of the simulator and are not counted.
    always @(negedge busy) begin
        #0.01;
        if (busy === 1'b0) busy_falls++;
    end

    always @(posedge clk)
        if (cds_en === 1'b1) begin
            strobe_taps.push_back(taps());
            strobe_settled.push_back(near($realtime - settle_rise, 2 * PERIOD)
                                     && near(settle_rise - settle_fall, SETTLE_PERIODS * PERIOD));
            strobe_legs.push_back(leg_en === 1'b1 && $realtime - legs_rise > 5 * PERIOD - TOLERANCE);
        end

    // -------------------------------------------------------------------------
    // Expected reads
    // -------------------------------------------------------------------------

    logic       expected_margin[$];
    logic [2:0] expected_tap[$];
    logic       expected_data[$];
    logic       expected_pass[$];
    real        expected_start[$];
    int         tap_faults_before;
    int         tap_moves_before;
    int         busy_falls_before;
    int         first_edge;

    // Pins as the rising edges take them
    // Stimulus moves a pin either clear of an edge or at the edge with a
    // nonblocking assignment, so this record and the flops see the same value.
    real        edge_time[$];
    logic       edge_read[$];
    logic       edge_margin[$];
    logic [1:0] edge_choice[$];

    always @(posedge clk) begin
        edge_time.push_back($realtime);
        edge_read.push_back(read_en);
        edge_margin.push_back(margin_en);
        edge_choice.push_back(tap_sel);
    end

    function automatic real tap_ratio(input logic [2:0] tap);
        case (tap)
            TAP_LOW:  return LOW_RATIO;
            TAP_HIGH: return HIGH_RATIO;
            default:  return NORM_RATIO;
        endcase
    endfunction

    function automatic logic [2:0] decoded(input logic [1:0] choice);
        case (choice)
            2'b01:   return TAP_LOW;
            2'b10:   return TAP_HIGH;
            default: return TAP_NORM;
        endcase
    endfunction

    task automatic expect_read(input logic margin, input logic [1:0] choice, input real ratio);
        logic [2:0] tap;
        tap = margin ? TAP_NORM : decoded(choice);
        expected_margin.push_back(margin);
        expected_tap.push_back(tap);
        expected_data.push_back(ratio > tap_ratio(tap));
        expected_pass.push_back((ratio > LOW_RATIO) == (ratio > NORM_RATIO)
                                && (ratio > NORM_RATIO) == (ratio > HIGH_RATIO));
    endtask

    task automatic begin_scenario();
        valid_times.delete();
        valid_data.delete();
        pass_times.delete();
        pass_bits.delete();
        strobe_taps.delete();
        strobe_settled.delete();
        strobe_legs.delete();
        expected_margin.delete();
        expected_tap.delete();
        expected_data.delete();
        expected_pass.delete();
        expected_start.delete();
        tap_faults_before = tap_faults;
        tap_moves_before  = tap_moves;
        busy_falls_before = busy_falls;
        first_edge        = edge_time.size();
    endtask

    // Reads that the pin rules give for the edges of this scenario
    // The synchronised read_en at edge n is read_en at edge n - 2. A read
    // starts at an edge where it is high and the sequencer is idle or leaves
    // the last CAPTURE of a read, and takes the pins of the edge before.
    task automatic predict_reads(input real ratio);
        int read_end;
        read_end = -1;
        for (int n = first_edge; n < edge_time.size(); n++)
            if (n >= read_end && edge_read[n - 2] === 1'b1) begin
                expect_read(edge_margin[n - 1], edge_choice[n - 1], ratio);
                expected_start.push_back(edge_time[n]);
                read_end = n + (edge_margin[n - 1] ? MARGIN_READ : STEP);
            end
    endtask

    // Fuse at ratio x R_ref of the model at its present temperature
    task automatic set_fuse(input real ratio);
        fuse = ratio >= OPEN ? OPEN_OHM : ratio * core.r_ref;
    endtask

    task automatic raise_enable(input real phase);
        @(posedge clk);
        enable_edge = $realtime;
        #(phase);
        read_en     = 1'b1;
        enable_rise = $realtime;
    endtask

    // Pins moved at a given time, an edge plus or minus NEAR_EDGE or the edge
    // itself, where the nonblocking assignment lands after the flops sample.
    task automatic set_pins_at(input real at, input logic margin, input logic [1:0] choice);
        #(at - $realtime);
        margin_en <= margin;
        tap_sel   <= choice;
    endtask

    task automatic pulse_enable_at(input real at);
        #(at - $realtime);
        read_en <= 1'b1;
        #(PERIOD);
        read_en <= 1'b0;
    endtask

    task automatic wait_idle(input string name);
        int periods;
        periods = 0;
        while (busy !== 1'b0 && periods < 60) begin
            @(posedge clk);
            periods++;
        end
        check({name, ".busy_falls"}, busy === 1'b0);
        repeat (2) @(posedge clk);
        #1;
    endtask

    // -------------------------------------------------------------------------
    // Judging a scenario
    // -------------------------------------------------------------------------

    logic [2:0] want_taps[$];
    real        ratio_list[$];

    task automatic judge(input string name);
        int         margins;
        int         j;
        bit         ok;

        margins = 0;
        want_taps.delete();
        foreach (expected_margin[i]) begin
            if (expected_margin[i]) begin
                margins++;
                want_taps.push_back(TAP_NORM);
                want_taps.push_back(TAP_LOW);
                want_taps.push_back(TAP_HIGH);
            end else
                want_taps.push_back(expected_tap[i]);
        end

        // Counts
        check({name, ".valid_count"}, valid_data.size() == expected_data.size());
        check({name, ".pass_count"}, pass_bits.size() == margins);
        check({name, ".strobe_count"}, strobe_taps.size() == want_taps.size());

        // Results
        foreach (expected_data[i])
            if (i < valid_data.size())
                check($sformatf("%s.data%0d", name, i), valid_data[i] === expected_data[i]);

        j = 0;
        for (int i = 0; i < expected_margin.size(); i++)
            if (expected_margin[i]) begin
                if (j < pass_bits.size()) begin
                    check($sformatf("%s.pass%0d", name, i), pass_bits[j] === expected_pass[i]);
                    if (i < valid_times.size())
                        check($sformatf("%s.pass_delay%0d", name, i),
                              near(pass_times[j] - valid_times[i], 2 * STEP * PERIOD));
                end
                j++;
            end

        // Analog path drive
        ok = strobe_taps.size() == want_taps.size();
        foreach (strobe_taps[i])
            if (i < want_taps.size() && strobe_taps[i] !== want_taps[i]) ok = 0;
        check({name, ".strobe_taps"}, ok);

        ok = 1;
        foreach (strobe_settled[i]) if (!strobe_settled[i]) ok = 0;
        check({name, ".settle_before_strobe"}, ok);

        ok = 1;
        foreach (strobe_legs[i]) if (!strobe_legs[i]) ok = 0;
        check({name, ".legs_before_sense"}, ok);

        check({name, ".taps_one_hot"}, tap_faults == tap_faults_before);
        check({name, ".taps_move_into_settle"}, tap_moves == tap_moves_before);

        // Back at rest
        check({name, ".busy_once"}, busy_falls - busy_falls_before == 1);
        check({name, ".idle"}, busy === 1'b0 && leg_en === 1'b0 && cds_en === 1'b0
                                && amp_rst_n === 1'b1 && data_valid === 1'b0
                                && pass_valid === 1'b0);
    endtask

    // Result pulses at their place in each predicted read
    task automatic judge_schedule(input string name);
        int  j;
        bit  ok;

        ok = valid_times.size() == expected_start.size();
        foreach (valid_times[i])
            if (i < expected_start.size() && !near(valid_times[i] - expected_start[i], (STEP - 0.5) * PERIOD))
                ok = 0;
        check({name, ".valid_times"}, ok);

        ok = 1;
        j  = 0;
        foreach (expected_margin[i])
            if (expected_margin[i]) begin
                if (j >= pass_times.size() || !near(pass_times[j] - expected_start[i], (MARGIN_READ - 0.5) * PERIOD))
                    ok = 0;
                j++;
            end
        check({name, ".pass_times"}, ok && j == pass_times.size());
    endtask

    task automatic judge_latency(input string name);
        if (valid_times.size() > 0) begin
            check({name, ".latency"}, valid_times[0] - enable_rise <= (STEP + 2.5) * PERIOD + TOLERANCE
                                      && valid_times[0] - enable_rise > (STEP + 1.5) * PERIOD);
            if (pass_times.size() > 0 && expected_margin[0])
                check({name, ".pass_latency"}, pass_times[0] - enable_rise <= (MARGIN_READ + 2.5) * PERIOD + TOLERANCE);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // One read on a one-period read_en pulse
    task automatic pulse_read(input string name, input logic margin, input logic [1:0] choice,
                              input real ratio, input real phase = 0.1);
        begin_scenario();
        set_fuse(ratio);
        expect_read(margin, choice, ratio);
        raise_enable(phase);
        margin_en = margin;
        tap_sel   = choice;
        #(PERIOD);
        read_en = 1'b0;
        wait_idle(name);
        judge(name);
        judge_latency(name);
    endtask

    // Reads back to back on a held read_en, one for each entry of ratio_list
    // The fuse changes after the last result of each read, data_valid or
    // pass_valid, and read_en falls after the last but one.
    task automatic held_reads(input string name, input logic margin, input logic [1:0] choice);
        real spacing;
        int  periods;
        bit  ok;

        begin_scenario();
        set_fuse(ratio_list[0]);
        foreach (ratio_list[i]) expect_read(margin, choice, ratio_list[i]);
        raise_enable(0.1);
        margin_en = margin;
        tap_sel   = choice;

        for (int i = 1; i < ratio_list.size(); i++) begin
            periods = 0;
            while ((margin ? pass_bits.size() : valid_data.size()) < i && periods < 40) begin
                @(posedge clk);
                periods++;
            end
            #10;
            set_fuse(ratio_list[i]);
            if (i == ratio_list.size() - 1) read_en = 1'b0;
        end
        wait_idle(name);
        judge(name);
        judge_latency(name);

        spacing = (margin ? MARGIN_READ : STEP) * PERIOD;
        ok = valid_times.size() == ratio_list.size();
        for (int i = 1; i < valid_times.size(); i++)
            if (!near(valid_times[i] - valid_times[i - 1], spacing)) ok = 0;
        check({name, ".spacing"}, ok);
    endtask

    function automatic bit at_reset_values(input logic legs);
        return leg_en === legs && amp_rst_n === 1'b0 && cds_en === 1'b0
               && taps() === TAP_NORM && busy === 1'b0 && data === 1'b0
               && data_valid === 1'b0 && pass === 1'b0 && pass_valid === 1'b0;
    endfunction

    // Reset mid-read
    // rst_n is released 1 ns after a rising edge, on the clock edge as the pin
    // rules ask, without racing the synchroniser in simulation.
    task automatic reset_read(input string name, input logic margin, input real ratio,
                              input int delay_periods);
        int results;

        begin_scenario();
        set_fuse(ratio);
        raise_enable(0.1);
        margin_en = margin;
        tap_sel   = 2'b00;
        #(PERIOD);
        read_en = 1'b0;
        repeat (delay_periods) @(posedge clk);
        #(PERIOD / 4);
        rst_n   = 1'b0;
        results = valid_data.size() + pass_bits.size();
        #1;
        check({name, ".reset_values"}, at_reset_values(1'b0));
        repeat (2) @(posedge clk);
        check({name, ".reset_held"}, at_reset_values(1'b0));
        #1;
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check({name, ".no_results"}, valid_data.size() + pass_bits.size() == results);
        check({name, ".quiet"}, busy === 1'b0 && leg_en === 1'b0 && cds_en === 1'b0
                                 && amp_rst_n === 1'b1);
        pulse_read({name, ".next"}, margin, 2'b00, 2.0 - ratio);
    endtask

    // A one-period read whose pins or read_en move near one clock edge
    // half counts half-periods from the rising edge before read_en rises.
    task automatic start_pulse_read(input logic margin, input logic [1:0] choice, input real ratio);
        begin_scenario();
        set_fuse(ratio);
        raise_enable(0.1);
        margin_en = margin;
        tap_sel   = choice;
    endtask

    task automatic release_enable();
        #(PERIOD);
        read_en = 1'b0;
    endtask

    task automatic finish_pulse_read(input string name, input real ratio);
        wait_idle(name);
        predict_reads(ratio);
        judge(name);
        judge_latency(name);
        judge_schedule(name);
    endtask

    // tap_sel and margin_en moved once, near one clock edge of a read
    task automatic pins_at_edge(input string name, input logic margin, input logic [1:0] choice,
                                input logic new_margin, input logic [1:0] new_choice,
                                input real ratio, input int half, input real offset);
        start_pulse_read(margin, choice, ratio);
        fork
            release_enable();
            set_pins_at(enable_edge + half * PERIOD / 2 + offset, new_margin, new_choice);
        join
        finish_pulse_read(name, ratio);
    endtask

    // A second one-period read_en pulse near one clock edge of a read
    task automatic enable_at_edge(input string name, input logic margin, input logic [1:0] choice,
                                  input real ratio, input int half, input real offset);
        start_pulse_read(margin, choice, ratio);
        fork
            release_enable();
            pulse_enable_at(enable_edge + half * PERIOD / 2 + offset);
        join
        finish_pulse_read(name, ratio);
    endtask

    // tap_sel and margin_en moved to random values near every clock edge
    // while read_en is held for the given number of periods
    bit scramble_stop;
    int scramble_seed = 20260102;

    task automatic scramble_pins(input real first);
        real offsets[3];
        real next_edge;

        offsets   = '{-NEAR_EDGE, 0.0, NEAR_EDGE};
        next_edge = first;
        while (!scramble_stop) begin
            set_pins_at(next_edge + offsets[$unsigned($random(scramble_seed)) % 3],
                        $random(scramble_seed), $random(scramble_seed));
            next_edge += PERIOD / 2;
        end
    endtask

    task automatic scrambled_pins(input string name, input int periods, input real ratio);
        begin_scenario();
        set_fuse(ratio);
        raise_enable(0.1);
        margin_en     = $random(scramble_seed);
        tap_sel       = $random(scramble_seed);
        scramble_stop = 1'b0;
        fork
            scramble_pins(enable_edge + PERIOD / 2);
            begin
                #(periods * PERIOD);
                read_en = 1'b0;
                wait_idle(name);
                scramble_stop = 1'b1;
            end
        join
        predict_reads(ratio);
        judge(name);
        judge_latency(name);
        judge_schedule(name);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        #(WATCHDOG_NS);
        check("watchdog", 1'b0);
        $display("checks = %0d", checks);
        $display("pass_fraction = %0.6f", real'(passed) / checks);
        $finish;
    end

    initial begin
        real          phases[6];
        real          offsets[3];
        string        offset_names[3];
        int           holds[8];
        real          scramble_ratios[4];
        string        tap_names[3];
        logic [1:0]   choice;
        real          ratio;

        offsets         = '{-NEAR_EDGE, 0.0, NEAR_EDGE};
        offset_names    = '{"before", "at", "after"};
        scramble_ratios = '{0.675, 0.9, 1.2, 1.65};

        // Reset from power-up
        #5;
        rst_n = 1'b0;
        #1;
        check("power_up.reset_values", at_reset_values(1'b0));
        repeat (3) @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check("power_up.quiet", busy === 1'b0 && leg_en === 1'b0 && amp_rst_n === 1'b1
                                 && data_valid === 1'b0 && pass_valid === 1'b0);

        // Single reads on every tap_sel code, near each ratio and both orders
        for (int code = 0; code < 4; code++) begin
            choice = code;
            ratio  = tap_ratio(decoded(choice));
            pulse_read($sformatf("single_%b_0p9", choice), 1'b0, choice, 0.9 * ratio);
            pulse_read($sformatf("single_%b_1p1", choice), 1'b0, choice, 1.1 * ratio);
            pulse_read($sformatf("single_%b_0p9_again", choice), 1'b0, choice, 0.9 * ratio);
            pulse_read($sformatf("single_%b_intact", choice), 1'b0, choice, INTACT);
            pulse_read($sformatf("single_%b_open", choice), 1'b0, choice, OPEN);
            pulse_read($sformatf("single_%b_intact_again", choice), 1'b0, choice, INTACT);
        end

        // Margin reads near each ratio, both orders
        tap_names = '{"low", "norm", "high"};
        foreach (tap_names[k]) begin
            ratio = tap_ratio(k == 0 ? TAP_LOW : k == 1 ? TAP_NORM : TAP_HIGH);
            pulse_read($sformatf("margin_%s_0p9", tap_names[k]), 1'b1, 2'b00, 0.9 * ratio);
            pulse_read($sformatf("margin_%s_1p1", tap_names[k]), 1'b1, 2'b00, 1.1 * ratio);
            pulse_read($sformatf("margin_%s_0p9_again", tap_names[k]), 1'b1, 2'b00, 0.9 * ratio);
        end
        pulse_read("margin_intact", 1'b1, 2'b00, INTACT);
        pulse_read("margin_open", 1'b1, 2'b00, OPEN);
        pulse_read("margin_intact_again", 1'b1, 2'b00, INTACT);

        // margin_en with tap_sel codes other than normal
        pulse_read("margin_sel_01", 1'b1, 2'b01, 1.1 * LOW_RATIO);
        pulse_read("margin_sel_10", 1'b1, 2'b10, 1.1 * HIGH_RATIO);

        // read_en phase against clk
        phases = '{0.1, 12.5, 24.9, 25.1, 37.5, 49.9};
        foreach (phases[i]) begin
            pulse_read($sformatf("phase_%0d", i), 1'b0, 2'b00, i % 2 ? 0.9 : 1.1, phases[i]);
            pulse_read($sformatf("margin_phase_%0d", i), 1'b1, 2'b00, i % 2 ? 1.65 : 0.675, phases[i]);
        end

        // Back-to-back reads on a held read_en
        ratio_list = '{0.9 * LOW_RATIO, 1.1 * LOW_RATIO, OPEN, INTACT, 1.1 * LOW_RATIO, 0.9 * LOW_RATIO};
        held_reads("held_single_01", 1'b0, 2'b01);
        ratio_list = '{1.1 * HIGH_RATIO, 0.9 * HIGH_RATIO, INTACT, OPEN};
        held_reads("held_single_10", 1'b0, 2'b10);
        ratio_list = '{1.1, 0.9};
        held_reads("held_single_00", 1'b0, 2'b00);
        ratio_list = '{1.1 * HIGH_RATIO, 0.9 * LOW_RATIO, 1.1, OPEN, INTACT};
        held_reads("held_margin", 1'b1, 2'b00);

        // Reset in the middle of a read
        reset_read("reset_settle", 1'b0, 1.1, 2);
        reset_read("reset_settle_end", 1'b0, 0.9, 3);
        reset_read("reset_sense", 1'b0, 0.9, 5);
        reset_read("reset_capture", 1'b0, 1.1, 6);
        reset_read("reset_margin_low", 1'b1, 0.9, 10);
        reset_read("reset_margin_high", 1'b1, 0.675, 16);

        // tap_sel and margin_en moved once, near every edge of a read
        for (int half = 1; half <= 2 * MARGIN_READ + 6; half++)
            foreach (offsets[k]) begin
                if (half <= 2 * STEP + 6) begin
                    pins_at_edge($sformatf("edge_tap_%0d_%s", half, offset_names[k]),
                                 1'b0, 2'b01, 1'b0, 2'b10, 0.9, half, offsets[k]);
                    pins_at_edge($sformatf("edge_margin_on_%0d_%s", half, offset_names[k]),
                                 1'b0, 2'b10, 1'b1, 2'b10, 1.35, half, offsets[k]);
                end
                pins_at_edge($sformatf("edge_margin_off_%0d_%s", half, offset_names[k]),
                             1'b1, 2'b00, 1'b0, 2'b01, 0.825, half, offsets[k]);
            end

        // read_en pulses near every edge while busy
        // At the last edge of a read only the pulse that rises ahead of it
        // comes while busy is high.
        for (int half = 3; half <= 2 * MARGIN_READ + 6; half++)
            foreach (offsets[k])
                if (half < 2 * MARGIN_READ + 6 || offsets[k] < 0.0) begin
                    if (half < 2 * STEP + 6 || half == 2 * STEP + 6 && offsets[k] < 0.0)
                        enable_at_edge($sformatf("edge_enable_%0d_%s", half, offset_names[k]),
                                       1'b0, 2'b01, 0.825, half, offsets[k]);
                    enable_at_edge($sformatf("edge_enable_margin_%0d_%s", half, offset_names[k]),
                                   1'b1, 2'b00, 0.825, half, offsets[k]);
                end

        // Pins moved near every edge, single pulses and held read_en
        holds = '{1, 2, 3, 5, 8, 13, 21, 34};
        for (int round = 0; round < 6; round++)
            foreach (holds[i])
                scrambled_pins($sformatf("scrambled_%0d_%0d", round, holds[i]), holds[i],
                               scramble_ratios[(round + i) % 4]);

        $display("checks = %0d", checks);
        $display("pass_fraction = %0.6f", real'(passed) / checks);
        $finish;
    end

endmodule
