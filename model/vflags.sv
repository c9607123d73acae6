// Vctrl edge flags: two comparators against the flag thresholds, taken on the falling reference edge.
`timescale 1ps/1fs

module vflags (
    input  logic clk,
    input  real  seg_time,               // s, vctrl(t) = a + b s + c exp(-s / tau), s = t - seg_time
    input  real  seg_a,
    input  real  seg_b,
    input  real  seg_c,
    input  real  seg_tau,
    output logic edge_lo,
    output logic edge_hi
);

    real low;
    real high;
    real vctrl;

    initial begin
        low     = model_pkg::value("flag_low_v");
        high    = model_pkg::value("flag_high_v");
        edge_lo = 1'b0;
        edge_hi = 1'b0;
    end

    always @(negedge clk) begin
        vctrl   = model_pkg::trajectory(seg_a, seg_b, seg_c, (seg_tau > 0.0) ? seg_tau : 1.0,
                                        $realtime * 1e-12 - seg_time);
        edge_lo = vctrl < low;
        edge_hi = vctrl > high;
    end

endmodule
