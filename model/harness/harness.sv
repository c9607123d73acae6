// Loop logic closed around the block models, with a bus port for the C driver.
`timescale 1ps/1fs

module harness (
    input  logic        rst_n,
    input  logic        request,             // toggled by the host for each access
    input  logic        request_write,
    input  logic [7:0]  request_address,
    input  logic [31:0] request_data,
    output logic        done,                // follows request once the access is over
    output logic [31:0] read_data,
    output logic        bus_error,
    output longint      cycles,              // reference rising edges since time 0
    input  logic        trace_on,
    input  real         drift,               // added to the ring's frequency trim each cycle
    output real         vctrl,
    output logic        locked,
    output int          assertion_failures
);

    // REFERENCE
    // 50% duty from the parameter set's period, first rising edge at half a period.
    logic ref_clk = 1'b0;
    real  t_ref;

    initial begin
        t_ref = model_pkg::value("t_ref");
        forever begin
            #(model_pkg::delay_ps(t_ref / 2.0));
            ref_clk = ~ref_clk;
        end
    end

    initial cycles = 0;
    always @(posedge ref_clk)
        cycles <= cycles + 1;

    // APB3 MASTER
    // Setup phase, then the access phase that ends on the next rising edge.
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    initial begin
        done      = 1'b0;
        read_data = '0;
        bus_error = 1'b0;
        forever begin
            wait (request !== done);
            @(posedge ref_clk);
            psel    <= 1'b1;
            pwrite  <= request_write;
            paddr   <= request_address;
            pwdata  <= request_data;
            @(posedge ref_clk);
            penable <= 1'b1;
            do @(posedge ref_clk); while (!pready);
            read_data = prdata;
            bus_error = pslverr;
            psel    <= 1'b0;
            penable <= 1'b0;
            done     = request;
        end
    end

    // LOGIC
    wire [5:0] band;
    wire [2:0] modulus;
    wire [6:0] code;
    wire       sampler_en, helper_en, filter_preset, bias_en, ldo_en;
    wire       sign, hit, div_clk, edge_lo, edge_hi, ref_logic;

    pll_logic logic_core (
        .ref_clk      (ref_logic),
        .rst_n        (rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .sign         (sign),
        .hit          (hit),
        .div_clk      (div_clk),
        .edge_lo      (edge_lo),
        .edge_hi      (edge_hi),
        .band         (band),
        .modulus      (modulus),
        .code         (code),
        .sampler_en   (sampler_en),
        .helper_en    (helper_en),
        .filter_preset(filter_preset),
        .bias_en      (bias_en),
        .ldo_en       (ldo_en),
        .locked       (locked)
    );

    assign assertion_failures = logic_core.assertion_failures;

    // MODELS
    wire [7:0] phases;

    pll_core core (
        .ref_clk  (ref_clk),
        .ref_logic(ref_logic),
        .sign     (sign),
        .d_b0(band[0]), .d_b1(band[1]), .d_b2(band[2]), .d_b3(band[3]), .d_b4(band[4]), .d_b5(band[5]),
        .d_m0(modulus[0]), .d_m1(modulus[1]), .d_m2(modulus[2]),
        .d_c0(code[0]), .d_c1(code[1]), .d_c2(code[2]), .d_c3(code[3]),
        .d_c4(code[4]), .d_c5(code[5]), .d_c6(code[6]),
        .d_smp_en (sampler_en),
        .d_help_en(helper_en),
        .d_preset (filter_preset),
        .d_bias_en(bias_en),
        .d_ldo_en (ldo_en),
        .out0(phases[0]), .out1(phases[1]), .out2(phases[2]), .out3(phases[3]),
        .out4(phases[4]), .out5(phases[5]), .out6(phases[6]), .out7(phases[7]),
        .div_logic(div_clk),
        .edge_lo  (edge_lo),
        .edge_hi  (edge_hi),
        .hit_logic(hit)
    );

    // RING DRIFT
    // Warming or a supply change, as a trim of the ring's frequency that moves each cycle.
    always @(posedge ref_clk)
        if (drift != 0.0)
            core.xring.retune(core.xring.scale + drift);

    initial vctrl = 0.0;
    always @(posedge ref_clk)
        vctrl = model_pkg::trajectory(core.seg_a, core.seg_b, core.seg_c, core.seg_tau,
                                      $realtime * 1e-12 - core.seg_time);

    // CYCLE TRACE
    // With +trace=FILE every reference rising edge while trace_on is high writes the
    // cycle, the ring phase at the edge (cycles), the last sampled error (s), whether the
    // last DTC edge hit the window, vctrl (V), K (Q11.16) and LOCKED.
    int    trace_file = 0;
    string trace_name;

    initial
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace_file = $fopen(trace_name, "w");
            if (trace_file == 0)
                $fatal(1, "harness: cannot write %s", trace_name);
        end

    always @(posedge ref_clk)
        if (trace_file != 0 && trace_on)
            $fwrite(trace_file, "%0d %.17g %.9e %0d %.9f %0d %0d\n", cycles,
                    core.xring.phase_at($realtime * 1e-12), core.error, hit,
                    model_pkg::trajectory(core.seg_a, core.seg_b, core.seg_c, core.seg_tau,
                                          $realtime * 1e-12 - core.seg_time),
                    logic_core.gain, locked);

    final
        if (trace_file != 0)
            $fclose(trace_file);

endmodule
