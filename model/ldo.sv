// Regulator: vreg is up while enabled on a settled bias, its own settling counted in bias_settle.
`timescale 1ps/1fs

module ldo (
    input  logic en,
    input  logic bias_ready,
    output logic ready
);

    assign ready = en && bias_ready;

endmodule
