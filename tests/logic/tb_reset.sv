// Reset test of the loop logic and its co-simulation wrapper: no output may be unknown after reset.
`timescale 1ns/1ps

module tb_reset;

    localparam int CYCLES = 6000;

    // STIMULUS
    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        sign = 1'b0, hit = 1'b0, edge_lo = 1'b0, edge_hi = 1'b0;
    int          seed = 7;

    always #10 ref_clk = !ref_clk;
    always #3.7 div_clk = !div_clk;

    // The analog inputs change shortly after each rising edge, as the sampler's do.
    always @(posedge ref_clk) begin
        #3;
        sign    = $urandom(seed) & 1;
        hit     = ($urandom(seed) % 8) != 0;
        edge_lo = ($urandom(seed) % 64) == 0;
        edge_hi = ($urandom(seed) % 64) == 1;
    end

    // DEVICES
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [5:0]  band;
    logic [2:0]  modulus;
    logic [6:0]  code;
    logic        sampler_en, helper_en, filter_preset, bias_en, ldo_en, locked;

    pll_logic dut (
        .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .sign, .hit, .div_clk, .edge_lo, .edge_hi, .band, .modulus, .code, .sampler_en,
        .helper_en, .filter_preset, .bias_en, .ldo_en, .locked
    );

    wire [20:0] wrapped;

    loop_logic cosim (
        .ref_clk, .sign, .div_clk, .hit, .edge_lo, .edge_hi,
        .b0(wrapped[0]), .b1(wrapped[1]), .b2(wrapped[2]), .b3(wrapped[3]), .b4(wrapped[4]),
        .b5(wrapped[5]), .m0(wrapped[6]), .m1(wrapped[7]), .m2(wrapped[8]), .c0(wrapped[9]),
        .c1(wrapped[10]), .c2(wrapped[11]), .c3(wrapped[12]), .c4(wrapped[13]), .c5(wrapped[14]),
        .c6(wrapped[15]), .sampler_en(wrapped[16]), .helper_en(wrapped[17]), .preset(wrapped[18]),
        .bias_en(wrapped[19]), .ldo_en(wrapped[20])
    );

    // UNKNOWN WATCH
    // Each output is checked bit by bit at both reference edges and between them, once
    // reset has been asserted. An output counts once however often it is seen unknown.
    localparam int OUTPUTS = 16;

    string names [OUTPUTS] = '{"prdata", "pready", "pslverr", "band", "modulus", "code",
                               "sampler_en", "helper_en", "filter_preset", "bias_en", "ldo_en",
                               "locked", "loop_logic band", "loop_logic modulus",
                               "loop_logic code", "loop_logic enables"};
    bit    seen [OUTPUTS];
    bit    watching = 1'b0;
    int    samples  = 0;

    function automatic bit unknown(input logic [31:0] value);
        for (int i = 0; i < 32; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic look();
        logic [31:0] values [OUTPUTS];
        values = '{prdata, 32'(pready), 32'(pslverr), 32'(band), 32'(modulus), 32'(code),
                   32'(sampler_en), 32'(helper_en), 32'(filter_preset), 32'(bias_en), 32'(ldo_en),
                   32'(locked), 32'(wrapped[5:0]), 32'(wrapped[8:6]), 32'(wrapped[15:9]),
                   32'(wrapped[20:16])};
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown(values[i]) && !seen[i]) begin
                seen[i] = 1'b1;
                $display("unknown: %s = %b at %0t", names[i], values[i], $time);
            end
    endtask

    always @(ref_clk) if (watching) begin
        #1 look();
        #4 look();
    end

    // APB
    task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        #1 psel = 1'b1; penable = 1'b0; pwrite = write; paddr = address; pwdata = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // SEQUENCE
    // Reset, every register read, a start through BIAS into band search and the loop
    // steps, a manual phase, and a second reset placed off both clocks.
    int unknown_outputs;

    initial begin
        #1 rst_n = 1'b0;
        watching = 1'b1;
        #33 rst_n = 1'b1;

        for (int offset = 0; offset <= 'h24; offset += 4)
            apb(1'b0, 8'(offset), 32'h0);
        apb(1'b1, 8'h04, 32'h0009_0000);
        apb(1'b1, 8'h08, 32'd58254);
        apb(1'b1, 8'h00, 32'h1);
        repeat (CYCLES) @(posedge ref_clk);
        for (int offset = 0; offset <= 'h24; offset += 4)
            apb(1'b0, 8'(offset), 32'h0);
        apb(1'b1, 8'h10, 32'h0000_1305);
        apb(1'b1, 8'h00, 32'h3);
        repeat (200) @(posedge ref_clk);

        #7.3 rst_n = 1'b0;
        #11.1 rst_n = 1'b1;
        repeat (400) @(posedge ref_clk);
        apb(1'b1, 8'h00, 32'h1);
        repeat (1200) @(posedge ref_clk);

        unknown_outputs = 0;
        foreach (seen[i])
            unknown_outputs += seen[i];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (dut.assertion_failures != 0)
            $display("assertion_failures = %0d", dut.assertion_failures);
        $finish(0);
    end

endmodule
