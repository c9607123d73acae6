// Helper: a phase-frequency detector that pumps only while the DTC edge is outside the window.
`timescale 1ps/1fs

module helper (
    input  logic refd,                   // DTC out
    input  logic win,
    input  logic en,
    input  logic ready,                  // bias settled
    output real  current                 // A into vctrl, positive raises it
);

    localparam int IDLE = 0;
    localparam int UP   = 1;
    localparam int DOWN = 2;

    real up_current;
    real down_current;
    int  state;
    logic paired;                        // the present window has its DTC edge

    initial begin
        up_current   = model_pkg::value("cp_up_a");
        down_current = model_pkg::value("cp_dn_a");
        state        = IDLE;
        paired       = 1'b0;
        current      = 0.0;
    end

    // PUMP STATE
    // Up runs from an early DTC edge until the window opens. Down runs from a window
    // that closed with no DTC edge inside it until the next DTC edge.
    always @(posedge refd) begin
        if (!(en && ready))
            state = IDLE;
        else if (state == DOWN)
            state = IDLE;
        else if (win)
            paired = 1'b1;
        else
            state = UP;
    end

    always @(posedge win) begin
        paired = (state == UP);
        if (state == UP)
            state = IDLE;
    end

    always @(negedge win) begin
        if (!paired && state == IDLE)
            state = DOWN;
        paired = 1'b0;
    end

    always @(negedge en or negedge ready)
        state = IDLE;

    always @(state or en or ready)
        current = !(en && ready) ? 0.0
                : (state == UP) ? up_current : (state == DOWN) ? -down_current : 0.0;

endmodule
