// APB3 register block of the loop logic.
module pll_registers #(
    parameter int          GAIN_WIDTH    = 27,
    parameter int          COUNT_WIDTH   = 11,
    parameter logic [31:0] RESET_CONTROL = 32'h0000_0000,
    parameter logic [31:0] RESET_CHANNEL = 32'h000D_F000,
    parameter logic [31:0] RESET_RECIP   = 32'h0000_92F1,
    parameter logic [31:0] RESET_GAIN    = 32'h02CA_0000,
    parameter logic [31:0] RESET_MANUAL  = 32'h0000_2420
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,

    // APB3
    input  logic                   psel,
    input  logic                   penable,
    input  logic                   pwrite,
    // Word accesses only, and no register uses the top bits of the data.
    // verilator lint_off UNUSEDSIGNAL
    input  logic [7:0]             paddr,
    input  logic [31:0]            pwdata,
    // verilator lint_on UNUSEDSIGNAL
    output logic [31:0]            prdata,
    output logic                   pready,
    output logic                   pslverr,

    // CTRL
    output logic                   enable,
    output logic                   manual,
    output logic                   band_fixed,
    output logic                   gain_hold,
    output logic                   relock,            // one cycle
    output logic                   gain_load,         // one cycle

    // CHANNEL, RECIP, GAIN_INIT
    output logic [3:0]             int_n,
    output logic [15:0]            frac,
    output logic [15:0]            recip,
    output logic [GAIN_WIDTH-1:0]  gain_init,

    // MANUAL
    output logic [5:0]             manual_band,
    output logic                   manual_sampler,
    output logic                   manual_helper,
    output logic                   manual_preset,
    output logic [1:0]             manual_gear,

    // STATUS
    input  logic [2:0]             state,
    input  logic                   locked,
    input  logic                   gain_range,
    input  logic                   vctrl_low,
    input  logic                   vctrl_high,
    input  logic [1:0]             gear,
    input  logic                   lol,
    input  logic                   vctrl_edge,
    input  logic                   timeout,
    output logic [2:0]             clear,             // one cycle: TIMEOUT, VCTRL_EDGE, LOL

    // read-back
    input  logic [5:0]             band,
    input  logic [GAIN_WIDTH-1:0]  gain,
    input  logic [COUNT_WIDTH-1:0] count
);

    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] CHANNEL   = 8'h04;
    localparam logic [7:0] RECIP     = 8'h08;
    localparam logic [7:0] GAIN_INIT = 8'h0C;
    localparam logic [7:0] MANUAL    = 8'h10;
    localparam logic [7:0] STATUS    = 8'h14;
    localparam logic [7:0] BAND      = 8'h18;
    localparam logic [7:0] GAIN      = 8'h1C;
    localparam logic [7:0] COUNT     = 8'h20;

    logic [7:0] address;
    logic       mapped;
    logic       write;

    assign address = {paddr[7:2], 2'b00};
    assign mapped  = address <= COUNT;
    assign write   = psel && penable && pwrite && mapped;
    assign pready  = 1'b1;
    assign pslverr = psel && penable && !mapped;

    // WRITES
    // The bus samples on the rising edge, as APB expects. The action bits are one cycle
    // long from one rising edge to the next, so the logic sees each exactly once on the
    // falling edge between.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {gain_hold, band_fixed, manual, enable} <= RESET_CONTROL[3:0];
            {int_n, frac}                           <= RESET_CHANNEL[19:0];
            recip                                   <= RESET_RECIP[15:0];
            gain_init                               <= RESET_GAIN[GAIN_WIDTH-1:0];
            manual_band                             <= RESET_MANUAL[5:0];
            {manual_preset, manual_helper, manual_sampler} <= RESET_MANUAL[10:8];
            manual_gear                             <= RESET_MANUAL[13:12];
            relock                                  <= 1'b0;
            gain_load                               <= 1'b0;
            clear                                   <= '0;
        end else begin
            relock    <= 1'b0;
            gain_load <= 1'b0;
            clear     <= '0;

            if (write) begin
                case (address)
                    CTRL: begin
                        {gain_hold, band_fixed, manual, enable} <= pwdata[3:0];
                        relock    <= pwdata[8];
                        gain_load <= pwdata[9];
                    end
                    CHANNEL:   {int_n, frac} <= pwdata[19:0];
                    RECIP:     recip <= pwdata[15:0];
                    GAIN_INIT: gain_init <= pwdata[GAIN_WIDTH-1:0];
                    MANUAL: begin
                        manual_band <= pwdata[5:0];
                        {manual_preset, manual_helper, manual_sampler} <= pwdata[10:8];
                        manual_gear <= pwdata[13:12];
                    end
                    STATUS:    clear <= pwdata[18:16];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (address)
                CTRL:      prdata[3:0] = {gain_hold, band_fixed, manual, enable};
                CHANNEL:   prdata[19:0] = {int_n, frac};
                RECIP:     prdata[15:0] = recip;
                GAIN_INIT: prdata[GAIN_WIDTH-1:0] = gain_init;
                MANUAL:    prdata[13:0] = {manual_gear, 1'b0, manual_preset, manual_helper,
                                           manual_sampler, 2'b0, manual_band};
                STATUS:    prdata[18:0] = {timeout, vctrl_edge, lol, 6'b0, gear, vctrl_high,
                                           vctrl_low, gain_range, locked, 1'b0, state};
                BAND:      prdata[5:0] = band;
                GAIN:      prdata[GAIN_WIDTH-1:0] = gain;
                COUNT:     prdata[COUNT_WIDTH-1:0] = count;
                default: ;
            endcase
        end
    end

endmodule
