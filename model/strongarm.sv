// StrongARM comparator: the sign of the held difference against its input offset.
`timescale 1ps/1fs

module strongarm (
    input  real  held,                   // V, held_p - held_n
    input  int   held_count,             // one decision per new held value
    output logic out                     // 1 when the DTC edge was late
);

    localparam real DECISION = 0.5e-9;   // s, decision and latch

    real offset;                         // V, input-referred

    initial begin
        offset = model_pkg::value("cmp_offset_v");
        out    = 1'b0;
    end

    always @(held_count)
        out <= #(model_pkg::delay_ps(DECISION)) (held > offset);

endmodule
