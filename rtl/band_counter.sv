// Divider edge counter over 256 reference cycles, clocked by the divider output.
module band_counter #(
    parameter int WIDTH = 11
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             div_clk,
    input  logic             start,       // reference domain, one cycle
    output logic             busy,
    output logic             done,        // one cycle, count valid
    output logic [WIDTH-1:0] count
);

    localparam int GATE_CYCLES  = 256;
    localparam int DRAIN_LIMIT  = 63;

    // DIVIDER DOMAIN
    // The gate crosses through two flops. The counter loads 1 on the first divider edge
    // that sees the gate and counts while it stays, so it stops by itself, with no clock
    // gating, one edge after the gate is seen low. Reset may end at any point of a divider
    // period because every flop here holds 0 or its own value until the gate rises.
    logic             gate;                 // reference domain
    logic [1:0]       gate_sync;
    logic             counting;
    logic [WIDTH-1:0] divider_count;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync     <= '0;
            counting      <= 1'b0;
            divider_count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            counting  <= gate_sync[1];

            if (gate_sync[1])
                divider_count <= !counting ? WIDTH'(1)
                               : (&divider_count ? divider_count : divider_count + WIDTH'(1));
        end
    end

    // REFERENCE DOMAIN
    // counting returns through two flops as the acknowledge. The count is read only after
    // the acknowledge has been seen high and then low, so the bus is stable for at least
    // two reference cycles when it is captured. A divider that never answers reads as 0,
    // and one that stops with the gate high ends the drain after DRAIN_LIMIT cycles.
    typedef enum logic [1:0] {IDLE, GATE, DRAIN} phase_t;

    phase_t     phase;
    logic [1:0] acknowledge_sync;
    logic       answered;
    logic [8:0] cycles;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            gate             <= 1'b0;
            acknowledge_sync <= '0;
            answered         <= 1'b0;
            cycles           <= '0;
            done             <= 1'b0;
            count            <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], counting};
            done             <= 1'b0;

            case (phase)
                IDLE: begin
                    if (start) begin
                        phase    <= GATE;
                        gate     <= 1'b1;
                        answered <= 1'b0;
                        cycles   <= '0;
                    end
                end

                GATE: begin
                    cycles   <= cycles + 9'd1;
                    answered <= answered || acknowledge_sync[1];
                    if (cycles == 9'(GATE_CYCLES - 1)) begin
                        phase  <= DRAIN;
                        gate   <= 1'b0;
                        cycles <= '0;
                    end
                end

                default: begin
                    cycles   <= cycles + 9'd1;
                    answered <= answered || acknowledge_sync[1];
                    if ((!acknowledge_sync[1] && cycles >= 9'd2) || cycles == 9'(DRAIN_LIMIT)) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= answered ? divider_count : '0;
                    end
                end
            endcase
        end
    end

    assign busy = phase != IDLE;

endmodule
