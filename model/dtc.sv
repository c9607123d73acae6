// DTC: each reference rising edge delayed by the measured delay of its code.
`timescale 1ps/1fs

module dtc (
    input  logic       ref_clk,
    input  logic [6:0] code,
    input  logic       ready,            // bias settled
    output logic       out,
    output real        edge_time         // s, the last rising edge of out, exact
);

    localparam int CODES = 128;

    real delay [CODES];                  // s, reference edge to out rising, code by code

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real delay_of(input logic [6:0] value);
        return $isunknown(value) ? delay[0] : delay[value];
    endfunction

    initial begin
        for (int c = 0; c < CODES; c++) begin
            delay[c] = model_pkg::indexed("dtc_delay", c);
            if (delay[c] <= 0.0)
                $fatal(1, "dtc: dtc_delay_%0d must be positive", c);
        end
        out       = 1'b0;
        edge_time = -1.0;
    end

    // The code settles while the reference is low, so it is read at the rising edge.
    always @(posedge ref_clk) begin
        if (ready) begin
            edge_time = now() + delay_of(code);
            out <= #(model_pkg::delay_ps(delay_of(code))) 1'b1;
        end
    end

    always @(negedge ref_clk)
        out <= #(model_pkg::delay_ps(delay[0])) 1'b0;

endmodule
