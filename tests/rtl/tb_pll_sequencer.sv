// Self-checking testbench of the sequencer and register block around a behavioural loop.
`timescale 1ns/1fs

module tb_pll_sequencer;

    // REGISTER OFFSETS
    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] CHANNEL   = 8'h04;
    localparam logic [7:0] RECIP     = 8'h08;
    localparam logic [7:0] GAIN_INIT = 8'h0C;
    localparam logic [7:0] MANUAL    = 8'h10;
    localparam logic [7:0] STATUS    = 8'h14;
    localparam logic [7:0] BAND      = 8'h18;
    localparam logic [7:0] GAIN      = 8'h1C;
    localparam logic [7:0] COUNT     = 8'h20;

    localparam int ENABLE     = 1 << 0;
    localparam int MANUAL_ON  = 1 << 1;
    localparam int BAND_FIXED = 1 << 2;
    localparam int RELOCK     = 1 << 8;

    localparam int IDLE_STEP = 0, BIAS_STEP = 1, BAND_STEP = 2, ACQUIRE_STEP = 3, TRACK_STEP = 4,
                   LOCKED_STEP = 5, MANUAL_STEP = 6;

    // DEVICE
    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        sign = 1'b0, hit = 1'b0, div_clk = 1'b0, edge_lo = 1'b0, edge_hi = 1'b0;
    logic [5:0]  band;
    logic [2:0]  modulus;
    logic [6:0]  code;
    logic        sampler_en, helper_en, filter_preset, bias_en, ldo_en, locked;

    always #10 ref_clk = !ref_clk;

    pll_logic dut (
        .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .sign, .hit, .div_clk, .edge_lo, .edge_hi, .band, .modulus, .code, .sampler_en,
        .helper_en, .filter_preset, .bias_en, .ldo_en, .locked
    );

    // BOOKKEEPING
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // APB
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data,
                            output logic error);
        @(posedge ref_clk);
        #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        #8 data = prdata;
        error = pslverr;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    // BEHAVIOURAL RING, DIVIDER AND DETECTOR
    // The ring spans 1020 to 300 MHz over the bands at vmid and its fine range is 20% a volt.
    // The sampled edge is one VCO period after the divider edge. The detector works per
    // DTC edge: inside the window it moves vctrl against the error, outside the helper
    // pumps toward the window. Loop constants are rough, not the design's.
    localparam real F_TOP   = 1.02;                 // GHz, band 0 at vmid
    localparam real RATIO   = 0.98077;              // (300 / 1020) ^ (1 / 63)
    localparam real KV      = 0.2;
    localparam real VMID    = 0.8;
    localparam real T0      = 1.0;                  // ns, DTC delay at code 0
    localparam real KP      = 0.06;                 // V for one VCO period of error
    localparam real KI      = 0.0015;

    real ring_scale = 1.0;                          // process spread of every band
    real k_true     = 714.0;                        // DTC steps in a reference period
    real vctrl      = VMID;
    real vintegral  = VMID;
    real last_div   = 0.0;
    real next_div   = 0.0;
    real last_error = 0.0;
    int  divider_edges = 0;

    function automatic real ring_frequency(input int b, input real v);
        return ring_scale * F_TOP * (RATIO ** b) * (1.0 + KV * (v - VMID));
    endfunction

    function automatic real vco_period();
        return 1.0 / ring_frequency(band, vctrl);
    endfunction

    initial begin : divider
        real period;
        #3;
        forever begin
            period   = (8 + modulus) * vco_period();
            last_div = $realtime;
            next_div = last_div + period;
            div_clk  = 1'b1;
            divider_edges++;
            #(period / 2.0) div_clk = 1'b0;
            #(period / 2.0);
        end
    end

    always @(posedge ref_clk) begin : detector
        real dtc, window, error, period;
        int  late;

        period = vco_period();
        dtc    = $realtime + T0 + code * 20.0 / k_true;
        #(T0 + code * 20.0 / k_true);

        window = last_div + period;
        if ($realtime - window > (next_div + period) - $realtime)
            window = next_div + period;
        error      = ($realtime - window) / period;
        last_error = error;

        #0.2;
        hit  = sampler_en && error > -0.25 && error < 0.25;
        sign = error - $floor(error + 0.5) > 0.0;

        if (filter_preset) begin
            vintegral = VMID;
            vctrl     = VMID;
        end else begin
            real pumped;
            pumped = 0.0;
            if (sampler_en && hit)
                pumped = -error;
            else if (helper_en)
                pumped = error < 0.0 ? 0.25 : -0.25;
            vintegral += KI * pumped;
            vctrl = vintegral + KP * pumped;
        end
        edge_lo = vctrl < 0.45;
        edge_hi = vctrl > 1.15;
    end

    // STEP LOG
    int steps_seen [$];

    always @(dut.state) steps_seen.push_back(dut.state);

    // The search keeps the fastest band that is not faster than the target at vmid.
    function automatic int kept_band(input real target);
        for (int b = 0; b < 64; b++)
            if (ring_frequency(b, VMID) <= target)
                return b;
        return 63;
    endfunction

    task automatic wait_for_step(input int step, input int limit, output bit reached);
        reached = 1'b0;
        for (int cycle = 0; cycle < limit && !reached; cycle++) begin
            @(negedge ref_clk);
            #1 reached = dut.state == step;
        end
    endtask

    task automatic set_channel(input int n, input int fraction);
        real channel;
        channel = n + fraction / 65536.0;
        apb_write(CHANNEL, {12'd0, 4'(n), 16'(fraction)});
        apb_write(RECIP, 32'($rtoi(524288.0 / channel + 0.5)));
    endtask

    // TESTS
    logic [31:0] word;
    logic        error;
    bit          reached;
    int          expected_band;
    real         k_read;
    real         start_gains [2] = '{928.0, 500.0};

    initial begin
        #1 rst_n = 1'b0;
        #24 rst_n = 1'b1;

        // Reset values over the bus.
        apb_read(CTRL, word, error);
        check(word == 32'h0 && !error, $sformatf("reset: CTRL 0x%08h", word));
        apb_read(CHANNEL, word, error);
        check(word == 32'h000D_F000, $sformatf("reset: CHANNEL 0x%08h (13.9375)", word));
        apb_read(RECIP, word, error);
        check(word == 32'd37617, $sformatf("reset: RECIP %0d", word));
        apb_read(GAIN_INIT, word, error);
        check(word == 32'h02CA_0000, $sformatf("reset: GAIN_INIT 0x%08h (714)", word));
        apb_read(MANUAL, word, error);
        check(word == 32'h0000_2420, $sformatf("reset: MANUAL 0x%08h", word));
        apb_read(STATUS, word, error);
        check(word == 32'h0000_0300, $sformatf("reset: STATUS 0x%08h (IDLE, gear held)", word));
        apb_read(BAND, word, error);
        check(word == 32'd32, $sformatf("reset: BAND %0d", word));
        apb_read(GAIN, word, error);
        check(word == 32'h02CA_0000, $sformatf("reset: GAIN 0x%08h", word));
        check(!bias_en && !ldo_en && filter_preset && !sampler_en && !helper_en && !locked,
              "reset: supplies, sampler and helper off, filter preset");

        // Bus errors and read-only registers.
        apb_read(8'h24, word, error);
        check(error && word == 0, "bus: unmapped offset 0x24 gives PSLVERR and reads 0");
        apb_write(GAIN, 32'h1234_5678);
        apb_read(GAIN, word, error);
        check(word == 32'h02CA_0000 && !error, "bus: a write to GAIN is ignored");
        apb_write(GAIN_INIT, 32'hFFFF_FFFF);
        apb_read(GAIN_INIT, word, error);
        check(word == 32'h07FF_FFFF, $sformatf("bus: GAIN_INIT keeps 27 bits (0x%08h)", word));
        apb_read(GAIN, word, error);
        check(word == 32'h07FF_FFFF, "IDLE: K follows GAIN_INIT");

        // Bring-up at 13.9375 from K 5% off.
        set_channel(13, 61440);
        apb_write(GAIN_INIT, 32'($rtoi(750.0 * 65536.0)));
        expected_band = kept_band(0.05 * 13.9375);
        apb_write(CTRL, ENABLE);
        check(bias_en && ldo_en, "bring-up: ENABLE turns the bias and the regulator on");
        wait_for_step(BAND_STEP, 1700, reached);
        check(reached && filter_preset, "bring-up: BIAS lasts 1600 cycles with the filter preset");
        wait_for_step(ACQUIRE_STEP, 2100, reached);
        apb_read(BAND, word, error);
        check(reached && word == expected_band,
              $sformatf("bring-up: band search keeps the fastest band not above the target (%0d, expected %0d)", word,
                        expected_band));
        wait_for_step(LOCKED_STEP, 40000, reached);
        apb_read(STATUS, word, error);
        check(reached && word[4] && locked && word[2:0] == 3'd5,
              $sformatf("bring-up: LOCKED reached (STATUS 0x%08h)", word));
        apb_read(GAIN, word, error);
        k_read = word / 65536.0;
        check(k_read > 707.0 && k_read < 721.0,
              $sformatf("bring-up: K from 750 within 1%% of 714 (%.2f)", k_read));
        check(steps_seen.size() >= 6 && steps_seen[1] == BIAS_STEP && steps_seen[2] == BAND_STEP
              && steps_seen[3] == ACQUIRE_STEP && steps_seen[4] == TRACK_STEP
              && steps_seen[5] == LOCKED_STEP,
              "bring-up: steps run BIAS, BAND, ACQUIRE, TRACK, LOCKED");
        repeat (600) @(negedge ref_clk);
        apb_read(COUNT, word, error);
        check(locked && word >= 255 && word <= 257,
              $sformatf("LOCKED: held, divider count %0d over 256 cycles", word));

        // Sticky bits clear on a write of 1.
        force dut.lol = 1'b1;
        @(negedge ref_clk);
        release dut.lol;
        apb_read(STATUS, word, error);
        check(word[16], "STATUS: LOL holds once set");
        apb_write(STATUS, 32'h0001_0000);
        apb_read(STATUS, word, error);
        check(!word[16] && word[4], "STATUS: writing 1 to LOL clears it and leaves LOCKED");

        // Edge flag in LOCKED.
        force edge_hi = 1'b1;
        repeat (4) @(negedge ref_clk);
        apb_read(STATUS, word, error);
        release edge_hi;
        repeat (4) @(negedge ref_clk);
        check(word[7] && word[17], "STATUS: VCTRL_HIGH follows edge_hi and VCTRL_EDGE is set in LOCKED");
        apb_read(STATUS, word, error);
        check(!word[7] && word[17], "STATUS: VCTRL_EDGE stays after the flag falls");
        apb_write(STATUS, 32'h0002_0000);

        // Relock on request: vctrl back to vmid through BAND, K kept.
        apb_write(CTRL, ENABLE | RELOCK);
        @(negedge ref_clk);
        #1;
        check(dut.state == BAND_STEP && filter_preset && !sampler_en && !helper_en,
              "RELOCK: back to BAND with the filter preset and sampler and helper off");
        @(negedge ref_clk);
        #1 k_read = dut.gain / 65536.0;
        wait_for_step(ACQUIRE_STEP, 2100, reached);
        check(reached && vctrl == VMID && dut.gain / 65536.0 == k_read,
              $sformatf("RELOCK: vctrl at vmid on entry to ACQUIRE, K kept (%.3f)", dut.gain / 65536.0));
        wait_for_step(LOCKED_STEP, 40000, reached);
        check(reached, "RELOCK: LOCKED again");

        // Loss of lock: the ring jumps 6% faster.
        ring_scale = 1.06;
        wait_for_step(BAND_STEP, 100, reached);
        apb_read(STATUS, word, error);
        check(reached && word[16] && !word[4] && !locked,
              $sformatf("LOL: a frequency jump gives LOL, clears LOCKED and returns to BAND (STATUS 0x%08h)",
                        word));
        expected_band = kept_band(0.05 * 13.9375);
        wait_for_step(LOCKED_STEP, 40000, reached);
        check(reached && band == expected_band,
              $sformatf("LOL: relocked on the kept band for the faster ring (%0d, expected %0d)", band,
                        expected_band));
        apb_write(STATUS, 32'h0007_0000);

        // Loss of lock by the count alone, with every window hit.
        force hit = 1'b1;
        ring_scale = 0.85;
        wait_for_step(BAND_STEP, 1000, reached);
        apb_read(STATUS, word, error);
        check(reached && word[16], "LOL: a wrong divider count alone gives LOL");
        ring_scale = 1.0;

        // ACQUIRE time-out with no hit.
        force hit = 1'b0;
        wait_for_step(ACQUIRE_STEP, 2100, reached);
        wait_for_step(BAND_STEP, 8200, reached);
        apb_read(STATUS, word, error);
        check(reached && word[18], "ACQUIRE: no hit for 8192 cycles gives TIMEOUT and BAND");
        release hit;
        wait_for_step(LOCKED_STEP, 40000, reached);
        check(reached, "ACQUIRE: locks after the time-out once the windows are hit");

        // Manual mode.
        apb_write(MANUAL, 32'h0000_320A);
        apb_write(CTRL, ENABLE | MANUAL_ON);
        repeat (2) @(negedge ref_clk);
        #1 k_read = dut.gain / 65536.0;
        repeat (200) @(negedge ref_clk);
        check(dut.state == MANUAL_STEP && band == 6'd10 && !sampler_en && helper_en && !filter_preset
              && dut.gear == 2'd3 && dut.gain / 65536.0 == k_read,
              "MANUAL: band 10, helper only, preset off, K held in gear 3");

        // BAND_FIXED through a relock.
        apb_write(MANUAL, 32'h0000_2400 | 32'(expected_band + 1));
        apb_write(CTRL, ENABLE | BAND_FIXED);
        wait_for_step(ACQUIRE_STEP, 2100, reached);
        check(reached && band == expected_band + 1, "BAND_FIXED: the search leaves the ring on MANUAL.BAND");

        // Integer channel 14.0, then 12 + 1/256 with its longer gears.
        apb_write(CTRL, 0);
        set_channel(14, 0);
        apb_write(CTRL, ENABLE);
        wait_for_step(LOCKED_STEP, 40000, reached);
        apb_read(BAND, word, error);
        check(reached && word == kept_band(0.05 * 14.0),
              $sformatf("integer channel 14.0: LOCKED on band %0d", word));

        set_channel(12, 256);
        apb_write(CTRL, ENABLE | RELOCK);
        wait_for_step(TRACK_STEP, 12000, reached);
        begin
            int track_cycles;
            track_cycles = 0;
            while (dut.state == TRACK_STEP && track_cycles < 100000) begin
                @(negedge ref_clk);
                track_cycles++;
            end
            check(reached && dut.state == LOCKED_STEP && track_cycles >= 3 * 63 * 256,
                  $sformatf("channel 12 + 1/256: three gears of 64 residue wraps each (%0d cycles)",
                            track_cycles));
        end

        // ACQUIRE with K 30% high and 30% low at 13 + 1/64.
        foreach (start_gains[i]) begin
            int timeouts;
            apb_write(CTRL, 0);
            set_channel(13, 1024);
            apb_write(GAIN_INIT, 32'($rtoi(start_gains[i] * 65536.0)));
            apb_write(STATUS, 32'h0007_0000);
            apb_write(CTRL, ENABLE);
            wait_for_step(LOCKED_STEP, 80000, reached);
            apb_read(STATUS, word, error);
            timeouts = word[18];
            k_read = dut.gain / 65536.0;
            check(reached && k_read > 707.0 && k_read < 721.0,
                  $sformatf("13 + 1/64 from K %.0f: LOCKED with K within 1%% of 714 (%.2f, TIMEOUT %0d)",
                            start_gains[i], k_read, timeouts));
        end

        // ENABLE low.
        apb_write(CTRL, 0);
        @(negedge ref_clk);
        #1;
        check(dut.state == IDLE_STEP && !bias_en && !ldo_en && filter_preset && !sampler_en && !locked,
              "ENABLE low: IDLE with everything off");
        check(dut.assertion_failures == 0,
              $sformatf("no assertion fired (%0d)", dut.assertion_failures));

        if (failed != 0)
            $fatal(0, "%0d checks failed", failed);
        $finish(0);
    end

    initial begin
        #50ms;
        $display("FAIL  time-out");
        $fatal(0, "time-out");
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
