// Bias: the currents and vmid come up bias_settle after the enable.
`timescale 1ps/1fs

module bias (
    input  logic en,
    output logic ready,
    output real  vmid                    // V, the filter's preset level
);

    real settle;                         // s, enable to bias and regulator settled
    real level;

    initial begin
        settle = model_pkg::value("bias_settle");
        level  = model_pkg::value("filter_vmid");
        ready  = 1'b0;
        vmid   = 0.0;

        forever begin
            wait (en === 1'b1);
            fork
                #(model_pkg::delay_ps(settle));
                wait (en !== 1'b1);
            join_any
            if (en === 1'b1) begin
                ready = 1'b1;
                vmid  = level;
                wait (en !== 1'b1);
            end
            ready = 1'b0;
            vmid  = 0.0;
        end
    end

endmodule
