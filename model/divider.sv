// Divider: counts 8 + m ring cycles between windows and opens each window from ring edges.
`timescale 1ps/1fs

module divider (
    input  logic [2:0] modulus,
    input  real        edge_time,        // s, ring crossing of the last target
    input  int         edge_count,
    output real        target,           // cycles, next ring edge to report
    output int         target_count,
    output logic       out,
    output logic       win,
    output real        tap_time,         // s, sampled ring edge of the present division cycle
    output int         tap_cycle,        // division cycle of tap_time
    output int         cycle             // present division cycle
);

    localparam int OPEN  = 0;
    localparam int TAP   = 1;
    localparam int CLOSE = 2;

    // PARAMETERS
    real open_offset;                    // cycles from the sampled edge to the ring edge that opens the window
    real close_offset;
    real open_delay;                     // s, that ring edge to the window edge
    real close_delay;

    // STATE
    real  sampled;                       // cycles, the sampled edge of this division cycle (whole)
    int   order [3];
    int   stage;
    int   seen_edges;
    int   starts = 0;                    // bumped by start()
    real  start_edge;
    logic [2:0] count_modulus;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real offset_of(input int kind);
        return (kind == OPEN) ? open_offset : (kind == CLOSE) ? close_offset : 0.0;
    endfunction

    task automatic request();
        target       = sampled + offset_of(order[stage]);
        target_count = target_count + 1;
    endtask

    // BENCH HOOK
    // Restart the count so that the division cycle in progress samples ring cycle first.
    task automatic start(input real first);
        start_edge = first;
        starts++;
    endtask

    initial begin
        int swap;
        int seen_starts;

        open_offset  = model_pkg::whole("win_open_eighths") / 8.0;
        close_offset = model_pkg::whole("win_close_eighths") / 8.0;
        open_delay   = model_pkg::value("win_open_delay");
        close_delay  = model_pkg::value("win_close_delay");
        if (close_offset <= open_offset)
            $fatal(1, "divider: the window must close on a later ring edge than it opens");
        if (close_offset - open_offset >= 1.0 || open_delay < 0.0 || close_delay < 0.0)
            $fatal(1, "divider: the window must span less than one ring cycle");

        // Ring edges of one division cycle, in the order the ring reaches them.
        order[0] = OPEN;
        order[1] = TAP;
        order[2] = CLOSE;
        for (int i = 0; i < 3; i++)
            for (int j = i + 1; j < 3; j++)
                if (offset_of(order[j]) < offset_of(order[i])) begin
                    swap     = order[i];
                    order[i] = order[j];
                    order[j] = swap;
                end

        out           = 1'b0;
        win           = 1'b0;
        tap_time      = -1.0;
        tap_cycle     = -1;
        cycle         = 0;
        target_count  = 0;
        count_modulus = 3'd0;
        seen_edges    = edge_count;
        seen_starts   = starts;
        sampled       = 1.0;
        stage         = 0;
        request();

        forever begin
            wait (edge_count != seen_edges || starts != seen_starts);

            if (starts != seen_starts) begin
                seen_starts = starts;
                seen_edges  = edge_count;
                sampled     = start_edge;
                stage       = 0;
                request();
                continue;
            end
            seen_edges = edge_count;
            if (stage == 0)
                cycle = cycle + 1;

            case (order[stage])
                // The modulus present at this window sets the count to the next one.
                OPEN: begin
                    count_modulus = $isunknown(modulus) ? 3'd0 : modulus;
                    win <= #(model_pkg::delay_ps(edge_time + open_delay - now())) 1'b1;
                    out <= #(model_pkg::delay_ps(edge_time + open_delay - now())) 1'b1;
                end
                TAP: begin
                    tap_time  = edge_time;
                    tap_cycle = cycle;
                end
                CLOSE: begin
                    win <= #(model_pkg::delay_ps(edge_time + close_delay - now())) 1'b0;
                    out <= #(model_pkg::delay_ps(edge_time + close_delay - now())) 1'b0;
                end
                default: ;
            endcase

            if (stage == 2) begin
                sampled = sampled + 8 + count_modulus;
                stage   = 0;
            end else
                stage = stage + 1;
            request();
        end
    end

endmodule
