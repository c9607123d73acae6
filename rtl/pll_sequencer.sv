// Start-up sequencer with band search, LMS gears and lock detection.
module pll_sequencer #(
    parameter int                    GAIN_WIDTH    = 27,
    parameter int                    COUNT_WIDTH   = 11,
    parameter int                    BIAS_CYCLES   = 1600,      // 32 us
    parameter int                    BAND_SETTLE   = 16,
    parameter int                    LOCK_HITS     = 64,
    parameter int                    ACQUIRE_LIMIT = 8192,
    parameter int                    GEAR_CYCLES   = 4096,
    parameter int                    GEAR_WRAPS    = 64,
    parameter logic [GAIN_WIDTH-1:0] SETTLE_LIMIT  = GAIN_WIDTH'(1) << 16,
    parameter logic [5:0]            BAND_RESET    = 6'd32
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,

    // control
    input  logic                   enable,
    input  logic                   manual,
    input  logic                   band_fixed,
    input  logic                   gain_hold,
    input  logic                   relock,
    input  logic [5:0]             manual_band,
    input  logic                   manual_sampler,
    input  logic                   manual_helper,
    input  logic                   manual_preset,
    input  logic [1:0]             manual_gear,

    // loop
    input  logic [3:0]             int_n,
    input  logic [15:0]            frac,
    input  logic                   hit,
    input  logic                   wrap,
    input  logic [GAIN_WIDTH-1:0]  gain,
    input  logic                   count_busy,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count,
    output logic                   count_start,

    output logic [2:0]             state,
    output logic [5:0]             band,
    output logic                   sampler_en,
    output logic                   helper_en,
    output logic                   filter_preset,
    output logic                   integer_only,
    output logic [1:0]             gear,             // 3 holds K
    output logic                   locked,
    output logic                   lost,             // one cycle, lock lost
    output logic                   timed_out         // one cycle, ACQUIRE gave up
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] MANUAL  = 3'd6;

    localparam int ERROR_WIDTH = COUNT_WIDTH + 13;

    logic [2:0]  state_next;

    // STEP TIMER
    // One saturating counter times BIAS, the band settling, the ACQUIRE limit and each gear.
    logic [13:0] timer;
    logic [6:0]  run_length;                         // hits in a row, or periods in a gear

    // BAND SEARCH
    // The count is compared with 256 x N.F / N, the count at the target frequency with
    // the modulus held at N. Bands are tried from the top bit down and kept while still
    // too fast. After the sixth count the last probe is either the result or the band
    // above it, and the seventh count takes the other of the two. Of those two the faster
    // band that is not too fast is kept, so vctrl settles at or above vmid, because the
    // ring's fine tuning is flat below about 0.7 V at the slow corner.
    logic                          counting;         // a count of ours is running
    logic [2:0]                    search_step;
    logic [5:0]                    probe;
    logic [5:0]                    probe_next;
    logic [5:0]                    result;
    logic [5:0]                    first_band;
    logic signed [ERROR_WIDTH-1:0] first_error;
    logic signed [ERROR_WIDTH-1:0] error;
    logic [5:0]                    kept;
    logic [5:0]                    neighbour;
    logic [5:0]                    chosen;
    logic                          first_fast;
    logic                          probe_fast;
    logic                          measured;
    logic                          search_over;

    assign error       = $signed({1'b0, 15'(count) * 15'(int_n), 8'b0})
                       - $signed(ERROR_WIDTH'({int_n, frac}));
    assign kept        = error > 0 ? probe : result;
    assign neighbour   = kept != probe ? kept : (probe == 6'd63 ? probe : probe + 6'd1);
    assign first_fast  = first_error > 0;
    assign probe_fast  = error > 0;
    assign chosen      = first_fast == probe_fast
                       ? ((probe < first_band) != first_fast ? probe : first_band)
                       : (first_fast ? probe : first_band);
    assign measured    = state == BAND && counting && count_done;
    assign search_over = measured && search_step == 3'd6;

    always_comb begin
        probe_next = probe;
        if (measured)
            probe_next = search_step < 3'd5 ? kept | (6'd32 >> (search_step + 3'd1)) : neighbour;
    end

    // LOCK WATCH
    logic lock_count_bad;

    assign lock_count_bad = state == LOCKED && counting && count_done
                         && (count > COUNT_WIDTH'(257) || count < COUNT_WIDTH'(255));

    // GEARS
    // A gear lasts GEAR_CYCLES and GEAR_WRAPS periods of min(F, 1 - F), counted as
    // carries below F = 1/2 and as cycles without a carry above it. F = 0 has no period.
    logic [1:0]            track_gear;
    logic [1:0]            track_gear_next;
    logic [GAIN_WIDTH-1:0] gain_mark;                // K at the start of the gear
    logic [GAIN_WIDTH:0]   gain_moved;
    logic                  gear_over;
    logic                  settled;                  // registered, a cycle behind K

    assign gain_moved = {1'b0, gain} - {1'b0, gain_mark};
    assign gear_over  = state == TRACK && timer >= 14'(GEAR_CYCLES - 1)
                     && (frac == '0 || run_length >= 7'(GEAR_WRAPS));

    always_comb begin
        track_gear_next = track_gear;
        if (state != TRACK)
            track_gear_next = 2'd0;
        else if (gear_over && track_gear != 2'd2)
            track_gear_next = track_gear + 2'd1;
    end

    // NEXT STEP
    always_comb begin
        state_next = state;

        case (state)
            IDLE:    if (enable) state_next = manual ? MANUAL : BIAS;
            BIAS:    if (timer == 14'(BIAS_CYCLES - 1)) state_next = BAND;
            BAND:    if (search_over) state_next = ACQUIRE;
            ACQUIRE: begin
                if (hit && run_length == 7'(LOCK_HITS - 1))
                    state_next = TRACK;
                else if (timer == 14'(ACQUIRE_LIMIT - 1))
                    state_next = BAND;
            end
            TRACK:   if (gear_over && track_gear == 2'd2 && settled) state_next = LOCKED;
            LOCKED:  if (!hit || lock_count_bad) state_next = BAND;
            default: if (!manual) state_next = BAND;
        endcase

        if (relock && (state == ACQUIRE || state == TRACK || state == LOCKED))
            state_next = BAND;
        if (manual && state != IDLE)
            state_next = MANUAL;
        if (!enable)
            state_next = IDLE;
    end

    // REGISTERS
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            run_length    <= '0;
            counting      <= 1'b0;
            count_start   <= 1'b0;
            search_step   <= '0;
            probe         <= BAND_RESET;
            result        <= '0;
            first_band    <= '0;
            first_error   <= '0;
            track_gear    <= '0;
            gain_mark     <= '0;
            settled       <= 1'b0;
            band          <= BAND_RESET;
            sampler_en    <= 1'b0;
            helper_en     <= 1'b0;
            filter_preset <= 1'b1;
            integer_only  <= 1'b1;
            gear          <= 2'd3;
            locked        <= 1'b0;
            lost          <= 1'b0;
            timed_out     <= 1'b0;
        end else begin
            state       <= state_next;
            timer       <= timer + {13'd0, !(&timer)};
            track_gear  <= track_gear_next;
            settled     <= gain_moved[GAIN_WIDTH] ? (-gain_moved <= {1'b0, SETTLE_LIMIT})
                                                  : (gain_moved <= {1'b0, SETTLE_LIMIT});
            count_start <= 1'b0;
            lost        <= state == LOCKED && state_next == BAND && !relock;
            timed_out   <= state == ACQUIRE && state_next == BAND && !relock;

            // band search
            if (measured) begin
                counting    <= 1'b0;
                timer       <= '0;
                search_step <= search_step + 3'd1;
                result      <= kept;
                probe       <= probe_next;
                if (search_step == 3'd5) begin
                    first_band  <= probe;
                    first_error <= error;
                end
            end else if (state == BAND && !counting && timer >= 14'(BAND_SETTLE - 1) && !count_busy) begin
                count_start <= 1'b1;
                counting    <= 1'b1;
            end

            // hits in a row
            if (state == ACQUIRE)
                run_length <= hit ? run_length + 7'd1 : '0;

            // gear periods
            if (state == TRACK) begin
                if (wrap != frac[15] && run_length != 7'h7f)
                    run_length <= run_length + 7'd1;
                if (gear_over) begin
                    timer      <= '0;
                    run_length <= '0;
                    gain_mark  <= gain;
                end
            end

            // lock watch count
            if (state == LOCKED) begin
                if (count_done)
                    counting <= 1'b0;
                else if (!counting && !count_busy) begin
                    count_start <= 1'b1;
                    counting    <= 1'b1;
                end
            end

            // step entry
            if (state_next != state) begin
                timer       <= '0;
                run_length  <= '0;
                counting    <= 1'b0;
                search_step <= '0;
                probe       <= 6'd32;
                result      <= '0;
                gain_mark   <= gain;
            end

            // outputs for the step being entered
            sampler_en    <= state_next == ACQUIRE || state_next == TRACK || state_next == LOCKED
                          || (state_next == MANUAL && manual_sampler);
            helper_en     <= state_next == ACQUIRE || state_next == TRACK || state_next == LOCKED
                          || (state_next == MANUAL && manual_helper);
            filter_preset <= state_next == IDLE || state_next == BIAS || state_next == BAND
                          || (state_next == MANUAL && manual_preset);
            integer_only  <= state_next == IDLE || state_next == BIAS || state_next == BAND;
            locked        <= state_next == LOCKED;

            case (state_next)
                ACQUIRE: gear <= gain_hold ? 2'd3 : 2'd0;
                TRACK:   gear <= gain_hold ? 2'd3 : track_gear_next;
                LOCKED:  gear <= gain_hold ? 2'd3 : 2'd2;
                MANUAL:  gear <= manual_gear;
                default: gear <= 2'd3;
            endcase

            if (state_next == MANUAL || (band_fixed && (state_next == BAND || search_over)))
                band <= manual_band;
            else if (search_over)
                band <= chosen;
            else if (state_next == BAND)
                band <= state != BAND ? 6'd32 : probe_next;
        end
    end

endmodule
