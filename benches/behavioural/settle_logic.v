// Loop logic with a behavioural divider, for the settling run.
`timescale 1ps/1ps

module settle_logic #(
    parameter int INT_N       = 13,
    parameter int FRAC        = 61440,
    parameter int RECIP       = 37617,
    parameter int GAIN_INIT   = 46792704,
    parameter int BAND        = 32,
    parameter int LOOP_ON     = 1,
    parameter int FIRST       = 14,      // ckn edges up to the one that arms the first window
    parameter int OPEN_DELAY  = 150,     // rising ckp to the window's rise, less the bridges
    parameter int CLOSE_DELAY = 150      // falling ckp to the window's fall, less the bridges
) (
    input  wire ref_clk,
    input  wire sign,
    input  wire ckp,
    input  wire ckn,
    input  wire hit,
    input  wire edge_lo,
    input  wire edge_hi,
    output wire b0,
    output wire b1,
    output wire b2,
    output wire b3,
    output wire b4,
    output wire b5,
    output wire m0,
    output wire m1,
    output wire m2,
    output wire c0,
    output wire c1,
    output wire c2,
    output wire c3,
    output wire c4,
    output wire c5,
    output wire c6,
    output wire sampler_en,
    output wire helper_en,
    output wire preset,
    output wire bias_en,
    output wire ldo_en,
    output reg  win,
    output reg  divout
);

    integer count = FIRST;
    logic   armed = 1'b0;
    logic   opened = 1'b0;

    initial begin
        win    = 1'b0;
        divout = 1'b0;
    end

    // LOGIC
    loop_logic #(
        .INT_N    (INT_N),
        .FRAC     (FRAC),
        .RECIP    (RECIP),
        .GAIN_INIT(GAIN_INIT),
        .BAND     (BAND),
        .LOOP_ON  (LOOP_ON)
    ) logic_core (
        .ref_clk   (ref_clk),
        .sign      (sign),
        .div_clk   (divout),
        .hit       (hit),
        .edge_lo   (edge_lo),
        .edge_hi   (edge_hi),
        .b0        (b0),
        .b1        (b1),
        .b2        (b2),
        .b3        (b3),
        .b4        (b4),
        .b5        (b5),
        .m0        (m0),
        .m1        (m1),
        .m2        (m2),
        .c0        (c0),
        .c1        (c1),
        .c2        (c2),
        .c3        (c3),
        .c4        (c4),
        .c5        (c5),
        .c6        (c6),
        .sampler_en(sampler_en),
        .helper_en (helper_en),
        .preset    (preset),
        .bias_en   (bias_en),
        .ldo_en    (ldo_en)
    );

    // PROGRESS
    // The line is flushed at once, because the simulator's output reaches the bench through a pipe.
    integer edges = 0;

    always @(posedge ref_clk) begin
        edges = edges + 1;
        $display("reference edge %0d", edges);
        $fflush;
    end

    // DIVIDER
    // As in the transistor divider, the ckn edge that ends a count arms the
    // window until the next ckn edge and takes the modulus present then, which
    // sets the count to the next arming. The window is ckp high while armed.
    // ckp falls at the ckn edge that disarms, so the closing follows the
    // opening rather than the arming flag.
    always @(posedge ckn) begin
        count = count - 1;
        if (count == 0) begin
            count   = 8 + {m2, m1, m0};
            armed  <= 1'b1;
            divout <= 1'b1;
        end else begin
            armed <= 1'b0;
            if (count == 4) divout <= 1'b0;
        end
    end

    always @(posedge ckp) begin
        if (armed) begin
            opened = 1'b1;
            win <= #(OPEN_DELAY) 1'b1;
        end
    end

    always @(negedge ckp) begin
        if (opened) begin
            opened = 1'b0;
            win <= #(CLOSE_DELAY) 1'b0;
        end
    end

endmodule
