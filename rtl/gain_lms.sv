// Gear-shifted sign-LMS trim of the DTC gain word on the loop-filtered residue.
module gain_lms #(
    parameter int                    GAIN_WIDTH   = 27,
    parameter logic [GAIN_WIDTH-1:0] GAIN_RESET   = GAIN_WIDTH'(714) << 16,
    parameter logic [GAIN_WIDTH-1:0] GAIN_MIN     = GAIN_WIDTH'(256) << 16,
    parameter logic [GAIN_WIDTH-1:0] GAIN_MAX     = '1,
    parameter int                    GEAR_SHIFT_0 = -1,        // lobes only, so mu = 2
    parameter int                    GEAR_SHIFT_1 = 3,
    parameter int                    GEAR_SHIFT_2 = 6
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [3:0]            int_n,
    input  logic [15:0]           frac,          // Q0.16
    input  logic [GAIN_WIDTH-1:0] gain_init,     // Q11.16
    input  logic                  load,          // K from gain_init, replica and range flag cleared
    input  logic [1:0]            gear,          // 0 coarse to 2 fine, 3 holds K
    input  logic [15:0]           residue,       // residue of the judged sample
    input  logic                  residue_valid,
    input  logic                  sampler_on,    // the sign is a valid sample
    input  logic                  hit,           // the DTC edge fell inside the window
    input  logic                  sign,          // 1 when the DTC edge was late
    output logic [GAIN_WIDTH-1:0] gain,          // K, Q11.16
    output logic                  gain_range
);

    // The step is mu = 2^-shift DTC steps of K for each VCO period of x.
    localparam int                    WIDTH    = 28;                      // replica, Q4.24
    localparam logic [GAIN_WIDTH-1:0] ONE_CODE = GAIN_WIDTH'(1) << 16;

    logic signed [WIDTH-1:0]   phase;                                     // replica tracked phase
    logic signed [WIDTH-1:0]   frequency;                                 // replica integrator
    logic [GAIN_WIDTH-1:0]     step;                                      // pending update size
    logic                      raise;
    logic                      pending;
    logic [8:0]                rail_count;

    // LOOP REPLICA
    // Type-II error transfer with a proportional gain of 2^-3 + 2^-5 + 2^-7 + 2^-8 and an
    // integral gain of 2^-8, a crossover near 1.34 MHz and a zero near 0.19 MHz at 50 MHz.
    // The shifts act on the residue and the phase separately, so each state update is one
    // multi-operand sum rather than a chain of adders. The phase starts at -1/2, so a
    // residue held at 0 (integer channel) gives x = 0 for ever.
    logic signed [WIDTH-1:0] centred;
    logic signed [WIDTH-1:0] error;
    logic signed [WIDTH-1:0] frequency_next;
    logic signed [WIDTH-1:0] phase_next;

    assign centred        = $signed({4'b0, residue, 8'b0}) - $signed(WIDTH'(1) << 23);
    assign error          = centred - phase;
    assign frequency_next = frequency + (centred >>> 8) - (phase >>> 8);
    assign phase_next     = phase + frequency
                          + (centred >>> 3) + (centred >>> 5) + (centred >>> 7) + (centred >>> 8)
                          - (phase >>> 3) - (phase >>> 5) - (phase >>> 7) - (phase >>> 8);

    // SAMPLE SELECTION
    // A lobe runs from a residue wrap for as long as x keeps the sign it had at the wrap.
    // Gear 0 counts only lobes. After a wrap that moves the edge out of the window the
    // loop comes back far slower than the replica, and the replica's second lobe would
    // then push K the wrong way. Gears 1 and 2 count every hit as well, except after a
    // miss until the next wrap. A miss takes the sign of the first miss of its run, the
    // only one that the comparator is sure to read on the right side.
    logic        [15:0] residue_last;
    logic signed [16:0] residue_step;
    logic               wrap_now;
    logic               hit_last;                                     // the last sample hit
    logic               seen;                                         // a hit since the sampler came on
    logic               lobe_active;
    logic               lobe_sign;                                    // x at the wrap, 1 negative
    logic               side;                                         // sign of the first miss of a run
    logic               hold;
    logic               lobe_now;
    logic               hold_now;
    logic               side_now;
    logic               counted;
    logic               used_sign;

    assign residue_step = $signed({1'b0, residue}) - $signed({1'b0, residue_last});
    assign wrap_now     = residue_step >= 17'sd32768 || residue_step <= -17'sd32768;
    assign lobe_now     = wrap_now || (lobe_active && error[WIDTH-1] == lobe_sign);
    assign hold_now     = (hold && !wrap_now) || !hit;
    assign side_now     = hit_last ? sign : side;
    assign used_sign    = hit ? sign : side_now;
    assign counted      = sampler_on && (lobe_now ? hit || seen : hit && !hold_now && gear != 2'd0);

    // UPDATE
    // A K that is too large stretches each DTC delay by (1 - r) times the gain error, so
    // once the loop has taken out the mean the edge is late where x is negative and early
    // where it is positive. Adding sign(e) x therefore lowers a K that is too large and
    // raises one that is too small. The magnitude is shifted before the sign is applied
    // so that truncation has no bias, and the step waits a cycle in a register to keep
    // the replica and the saturating add apart.
    logic [WIDTH-1:0]      magnitude;
    logic [GAIN_WIDTH-1:0] shifted;
    logic [GAIN_WIDTH:0]   raised;
    logic [GAIN_WIDTH:0]   lowered;
    logic [GAIN_WIDTH-1:0] gain_next;

    assign magnitude = error[WIDTH-1] ? WIDTH'(-error) : WIDTH'(error);

    always_comb begin
        case (gear)
            2'd0:    shifted = GAIN_WIDTH'(magnitude >> (8 + GEAR_SHIFT_0));
            2'd1:    shifted = GAIN_WIDTH'(magnitude >> (8 + GEAR_SHIFT_1));
            default: shifted = GAIN_WIDTH'(magnitude >> (8 + GEAR_SHIFT_2));
        endcase
    end

    assign raised    = {1'b0, gain} + {1'b0, step};
    assign lowered   = {1'b0, gain} - {1'b0, step};
    assign gain_next = raise ? ((raised > {1'b0, GAIN_MAX}) ? GAIN_MAX : raised[GAIN_WIDTH-1:0])
                             : ((lowered[GAIN_WIDTH] || lowered < {1'b0, GAIN_MIN}) ? GAIN_MIN
                                                                                 : lowered[GAIN_WIDTH-1:0]);

    // RANGE WATCH
    // K above 127 x N.F needs more than 127 codes for one VCO period. Near a rail means
    // within one DTC step, which is more than any gear moves K in one update. The flag
    // follows the K of the codes on the DTC in the same cycle, and a load clears what
    // it has held.
    logic [GAIN_WIDTH-1:0] code_limit;
    logic                  beyond_codes;
    logic                  near_rail;
    logic                  beyond_q;
    logic                  range_sticky;

    assign gain_range = beyond_q || range_sticky;

    assign code_limit   = (GAIN_WIDTH'({int_n, frac}) << 7) - GAIN_WIDTH'({int_n, frac});
    assign beyond_codes = gain > code_limit;
    assign near_rail    = (gain >= GAIN_MAX - ONE_CODE) || (gain <= GAIN_MIN + ONE_CODE);

    // REGISTERS
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain         <= GAIN_RESET;
            phase        <= -(WIDTH'(1) << 23);
            frequency    <= '0;
            step         <= '0;
            raise        <= 1'b0;
            pending      <= 1'b0;
            rail_count   <= '0;
            beyond_q     <= 1'b0;
            range_sticky <= 1'b0;
            residue_last <= '0;
            hit_last     <= 1'b0;
            seen         <= 1'b0;
            lobe_active  <= 1'b0;
            lobe_sign    <= 1'b0;
            side         <= 1'b0;
            hold         <= 1'b0;
        end else begin
            pending <= residue_valid && counted && gear != 2'd3 && error != '0 && !load;

            if (load) begin
                phase     <= -(WIDTH'(1) << 23);
                frequency <= '0;
            end else if (residue_valid) begin
                phase     <= phase_next;
                frequency <= frequency_next;
                step      <= shifted;
                raise     <= used_sign ^ error[WIDTH-1];
            end

            if (residue_valid)
                residue_last <= residue;

            if (load || !sampler_on) begin
                hit_last    <= 1'b0;
                seen        <= 1'b0;
                lobe_active <= 1'b0;
                hold        <= 1'b0;
            end else if (residue_valid) begin
                hit_last    <= hit;
                seen        <= seen || hit;
                lobe_active <= lobe_now;
                hold        <= hold_now;
                side        <= side_now;
                if (wrap_now)
                    lobe_sign <= error[WIDTH-1];
            end

            if (load) begin
                gain       <= gain_init;
                rail_count <= '0;
            end else if (pending) begin
                gain       <= gain_next;
                rail_count <= !near_rail ? '0 : rail_count + {8'b0, !rail_count[8]};
            end

            beyond_q     <= beyond_codes;
            range_sticky <= !load && (range_sticky || beyond_codes || rail_count[8]);
        end
    end

endmodule
