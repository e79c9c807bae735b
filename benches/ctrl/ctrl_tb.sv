// KRIQ logic bench around the real-number model

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int SEARCH_DELAY = 32;
    localparam int SYNC_EDGES = 2;
    localparam int ZERO_CYCLES = 4;
    localparam int REGEN_CYCLES = 16;
    localparam int TRIM_BITS = 6;
    localparam int KICK_WIDTH = 8;
    localparam int READY_DELAY = 1536;
    localparam int SLACK_CYCLES = 64;

    // VQ counts as settled at READY when it is within SETTLE_V of its value
    // SETTLE_WAIT_NS later.
    localparam real SETTLE_WAIT_NS = 5000.0;
    localparam real SETTLE_V = 2e-3;
    localparam real VQ_PRESET_V = 0.1;

    // CMP toggles of the settle-window run
    localparam int FLIP_START = 40;
    localparam int FLIP_CYCLES = 45;
    localparam int FLIPS = 12;

    typedef enum int {
        IN_START,
        IN_ZEROING,
        IN_DECIDING,
        IN_KICK,
        IN_SETTLING,
        AT_READY
    } stop_t;

    typedef enum int {
        EN_LONG,
        EN_SHORT,
        RST_LONG
    } drop_t;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    wire  CMP, PD_N, AZ, QEN, KICK, READY;
    wire  OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0;
    wire  [5:0] otrim = {OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0};
    real  inp = 0.0;
    real  inn = 0.0;
    real  outp, outn, vq, vmaster;

    kriq_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .CMP(CMP),
        .PD_N(PD_N),
        .AZ(AZ),
        .QEN(QEN),
        .KICK(KICK),
        .READY(READY),
        .OTRIM5(OTRIM5),
        .OTRIM4(OTRIM4),
        .OTRIM3(OTRIM3),
        .OTRIM2(OTRIM2),
        .OTRIM1(OTRIM1),
        .OTRIM0(OTRIM0)
    );

    // The slaves are left out: the logic sees only the master and VQ.
    kriq_model #(.STEP_NS(1.0), .FILTER(1'b0)) model (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .trim(4'd8), .pd_n(PD_N), .az(AZ),
        .qen(QEN), .kick(KICK), .otrim(otrim), .cmp(CMP), .vq(vq), .vmaster(vmaster)
    );

    real     clk_mhz;
    realtime period;
    string   run;
    string   tag;
    int      checks = 0;
    int      errors = 0;

    // run the clock from the plusarg
    initial begin
        if (!$value$plusargs("clk_mhz=%f", clk_mhz) || clk_mhz <= 0.0)
            $fatal(1, "ctrl_tb: no +clk_mhz=F");
        period = 1000.0 / clk_mhz;
        forever #(period / 2.0) CLK = ~CLK;
    end

    // count clock edges and keep CMP as each edge sampled it
    int   edges = 0;
    logic cmp_at_edge [0:7];

    always @(posedge CLK) begin
        edges++;
        cmp_at_edge[edges % 8] = CMP;
    end

    // stamp the outputs' edges
    int      e_en_rise, e_az_rise, e_az_fall, e_kick_rise, e_kick_fall, e_ready_rise;
    realtime t_en_rise, t_drop;
    realtime t_pd_n_rise, t_qen_rise, t_kick_rise;
    realtime t_pd_n_fall, t_az_fall, t_qen_fall, t_kick_fall, t_ready_fall;

    always @(posedge PD_N) t_pd_n_rise = $realtime;
    always @(negedge PD_N) t_pd_n_fall = $realtime;
    always @(posedge AZ) e_az_rise = edges;
    always @(negedge AZ) begin
        e_az_fall = edges;
        t_az_fall = $realtime;
    end
    always @(posedge QEN) t_qen_rise = $realtime;
    always @(negedge QEN) t_qen_fall = $realtime;
    always @(posedge KICK) begin
        e_kick_rise = edges;
        t_kick_rise = $realtime;
    end
    always @(negedge KICK) begin
        e_kick_fall = edges;
        t_kick_fall = $realtime;
    end
    always @(posedge READY) e_ready_rise = edges;
    always @(negedge READY) t_ready_fall = $realtime;

    // watch the code and the master from KICK on
    bit   hold_watch = 1'b0;
    int   hold_breaks;
    logic [5:0] code_held;
    bit   polarity_watch = 1'b0;
    int   polarity_breaks;
    real  vmaster_min;

    always @(otrim)
        if (hold_watch && otrim !== code_held) hold_breaks++;

    always @(posedge CLK)
        if (polarity_watch) begin
            if (vmaster < vmaster_min) vmaster_min = vmaster;
            if (!(vmaster > 0.0)) polarity_breaks++;
        end

    // toggle the model's comparator output from the bench
    bit   flip_on = 1'b0;
    logic flip_level;

    always @(posedge flip_on) begin
        repeat (FLIP_START) @(posedge CLK);
        #(0.35 * period);
        for (int k = 0; k < FLIPS && flip_on; k++) begin
            if (k % 2 == 0) begin
                flip_level = ~CMP;
                force model.cmp = flip_level;
            end else begin
                release model.cmp;
            end
            $display("%s: CMP forced to %b at %.3f us", tag, CMP, $realtime / 1000.0);
            repeat (FLIP_CYCLES) @(posedge CLK);
        end
        release model.cmp;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            $display("FAIL %.0f MHz, %s: %s (%.3f us)", clk_mhz, tag, what, $realtime / 1000.0);
        end
    endtask

    task automatic check_count(input string what, input int value, input int expected);
        check(value == expected, $sformatf("%s took %0d cycles, expected %0d", what, value, expected));
    endtask

    // wait for an output to reach a level, at most limit clock edges
    function automatic logic output_of(input int which);
        case (which)
            0: return AZ;
            1: return KICK;
            2: return READY;
            default: return 1'bx;
        endcase
    endfunction

    localparam int W_AZ = 0;
    localparam int W_KICK = 1;
    localparam int W_READY = 2;

    task automatic wait_for(input int which, input logic level, input int limit, output bit seen);
        int start;
        start = edges;
        while (output_of(which) !== level && edges - start <= limit)
            @(CLK or AZ or KICK or READY);
        seen = output_of(which) === level;

        // let the other outputs and the time stamps of this edge settle
        #1ps;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // the code that cancels the model's offset, within the DAC's range
    function automatic real ideal_code();
        real code;
        code = (63.0 - model.offset_current / model.odac_unit) / 2.0;
        if (code < 0.0) code = 0.0;
        if (code > 63.0) code = 63.0;
        return code;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // raise EN between clock edges
    task automatic raise_en();
        @(posedge CLK);
        #(0.3 * period);
        EN = 1'b1;
        t_en_rise = $realtime;
        e_en_rise = edges;
        #1ps;
    endtask

    // One sequence from EN rise with every count checked, left at a stop point
    task automatic run_sequence(input stop_t stop, input bit settle_check);
        bit  seen;
        int  decided_edge, found;
        real ideal, vq_ready;

        check(PD_N === 1'b1 && t_pd_n_rise == t_en_rise, "PD_N rises with EN");
        check(AZ === 1'b0 && QEN === 1'b0 && KICK === 1'b0 && READY === 1'b0 && otrim === 6'd0,
              "AZ, QEN, KICK, READY and the code low before the search");
        if (stop == IN_START) begin
            wait_edges(SEARCH_DELAY / 2);
            return;
        end

        // wait for the search
        wait_for(W_AZ, 1'b1, SYNC_EDGES + SEARCH_DELAY + SLACK_CYCLES, seen);
        check(seen, "AZ rises after EN");
        if (!seen) return;
        check_count("EN rise to the first AZ", e_az_rise - e_en_rise, SYNC_EDGES + SEARCH_DELAY);

        // zero and decide each bit, CMP through the synchroniser
        for (int k = TRIM_BITS - 1; k >= 0; k--) begin
            check(otrim[k] === 1'b1 && (otrim & ((6'd1 << k) - 6'd1)) === 6'd0,
                  $sformatf("bit %0d set and the lower bits clear with AZ (code %0d)", k, otrim));
            check(QEN === 1'b0 && KICK === 1'b0, "QEN and KICK low in the search");
            if (stop == IN_ZEROING && k == 3) begin
                wait_edges(2);
                return;
            end
            wait_for(W_AZ, 1'b0, ZERO_CYCLES + SLACK_CYCLES, seen);
            check(seen, $sformatf("AZ of bit %0d falls", k));
            if (!seen) return;
            check_count($sformatf("AZ of bit %0d", k), e_az_fall - e_az_rise, ZERO_CYCLES);
            if (stop == IN_DECIDING && k == 2) begin
                wait_edges(REGEN_CYCLES / 2);
                return;
            end
            wait_for(k > 0 ? W_AZ : W_KICK, 1'b1, REGEN_CYCLES + SLACK_CYCLES, seen);
            check(seen, $sformatf("bit %0d is decided", k));
            if (!seen) return;
            decided_edge = k > 0 ? e_az_rise : e_kick_rise;
            check_count($sformatf("AZ fall to the decision of bit %0d", k), decided_edge - e_az_fall, REGEN_CYCLES);
            check(otrim[k] === !cmp_at_edge[(decided_edge - SYNC_EDGES) % 8],
                  $sformatf("bit %0d is the inverse of CMP two edges before its decision", k));
        end

        // compare the code with the model's own offset
        check(QEN === 1'b1 && t_qen_rise == t_kick_rise, "QEN rises with KICK");
        found = otrim;
        ideal = ideal_code();
        $display("%s: offset %.2f nA, code %0d, ideal %.2f", tag, model.offset_current * 1e9, found, ideal);
        check(distance(found, ideal) <= 1.0,
              $sformatf("code %0d is more than a step from %.2f", found, ideal));
        code_held = otrim;
        hold_breaks = 0;
        hold_watch = 1'b1;
        if (stop == IN_KICK) begin
            wait_edges(KICK_WIDTH / 2);
            return;
        end
        wait_for(W_KICK, 1'b0, KICK_WIDTH + SLACK_CYCLES, seen);
        check(seen, "KICK falls");
        if (!seen) return;
        check_count("KICK", e_kick_fall - e_kick_rise, KICK_WIDTH);
        check(QEN === 1'b1, "QEN holds after KICK");

        // wait for READY, watching the master
        vmaster_min = 1.0;
        polarity_breaks = 0;
        polarity_watch = 1'b1;
        if (stop == IN_SETTLING) begin
            wait_edges(READY_DELAY / 2);
            return;
        end
        wait_for(W_READY, 1'b1, 2 * READY_DELAY, seen);
        check(seen, "READY rises");
        if (!seen) return;
        check_count("KICK rise to READY", e_ready_rise - e_kick_rise, READY_DELAY);
        $display("%s: READY %.3f us after KICK, VQ %.4f V, vmaster %.2f mV", tag,
                 ($realtime - t_kick_rise) / 1000.0, vq, vmaster * 1e3);
        if (settle_check) begin
            vq_ready = vq;
            #(SETTLE_WAIT_NS);
            $display("%s: VQ %.4f V at READY, %.4f V %.0f ns later", tag, vq_ready, vq, SETTLE_WAIT_NS);
            check(vq_ready > VQ_PRESET_V, $sformatf("VQ off its preset at READY (%.4f V)", vq_ready));
            check(distance(vq, vq_ready) <= SETTLE_V,
                  $sformatf("VQ settled at READY (moved %.2f mV afterwards)", (vq - vq_ready) * 1e3));
        end
        check(READY === 1'b1 && QEN === 1'b1, "READY and QEN hold");
        check(polarity_breaks == 0,
              $sformatf("vmaster positive from KICK on (lowest %.2f mV)", vmaster_min * 1e3));
        check(hold_breaks == 0 && otrim === code_held, "code held from KICK on");
    endtask

    // Drop EN (or RST_N) between clock edges: every output falls at once,
    // and the sequence is expected to start again when it returns
    task automatic drop(input drop_t kind, input string where);
        logic [4:0] was;
        real        low_periods;
        case (kind)
            EN_LONG: tag = {"EN low ", where};
            EN_SHORT: tag = {"short EN pulse ", where};
            default: tag = {"RST_N low ", where};
        endcase
        hold_watch = 1'b0;
        polarity_watch = 1'b0;
        @(posedge CLK);
        #(0.4 * period);
        was = {PD_N, AZ, QEN, KICK, READY};
        if (kind == RST_LONG) RST_N = 1'b0;
        else EN = 1'b0;
        t_drop = $realtime;
        #1ps;
        check(PD_N === 1'b0 && AZ === 1'b0 && QEN === 1'b0 && KICK === 1'b0 && READY === 1'b0,
              "PD_N, AZ, QEN, KICK and READY low without a clock edge");
        check(otrim === 6'd0, "code cleared without a clock edge");
        check((!was[4] || t_pd_n_fall == t_drop) && (!was[3] || t_az_fall == t_drop)
              && (!was[2] || t_qen_fall == t_drop) && (!was[1] || t_kick_fall == t_drop)
              && (!was[0] || t_ready_fall == t_drop), "every high output falls with the drop");
        low_periods = kind == EN_SHORT ? 0.4 : 3.4;
        #(low_periods * period - 0.001);
        if (kind == RST_LONG) RST_N = 1'b1;
        else EN = 1'b1;
        t_en_rise = $realtime;
        e_en_rise = edges;
        tag = {"restart after ", tag};
        #1ps;
    endtask

    // bench runs
    task automatic run_full();
        tag = "sequence";
        model.offset_current = 14.6 * model.odac_unit;
        raise_en();
        run_sequence(AT_READY, 1'b1);
        drop(EN_SHORT, "after READY");
        run_sequence(IN_DECIDING, 1'b0);
    endtask

    task automatic run_search();
        real offsets [0:8] = '{0.0, 0.6, -0.6, 13.7, -25.3, 47.9, -52.1, 61.4, -61.4};
        tag = "search";
        model.offset_current = 0.0;
        raise_en();
        run_sequence(IN_START, 1'b0);
        drop(EN_SHORT, "before the search");
        run_sequence(IN_DECIDING, 1'b0);
        drop(EN_SHORT, "in a search bit");
        foreach (offsets[k]) begin
            tag = $sformatf("search, offset %.1f units", offsets[k]);
            model.offset_current = offsets[k] * model.odac_unit;
            run_sequence(IN_KICK, 1'b0);
            drop(EN_LONG, "in KICK");
        end
    endtask

    task automatic run_enable(input drop_t kind);
        stop_t stops [0:5] = '{IN_START, IN_ZEROING, IN_DECIDING, IN_KICK, IN_SETTLING, AT_READY};
        string names [0:5] = '{"before the search", "while AZ is high", "in a decision wait", "in KICK",
                            "in the wait for READY", "after READY"};
        tag = "enable";
        model.offset_current = -9.2 * model.odac_unit;
        raise_en();
        foreach (stops[k]) begin
            run_sequence(stops[k], 1'b0);
            drop(kind, names[k]);
        end
        run_sequence(AT_READY, 1'b0);
    endtask

    task automatic run_flip();
        tag = "CMP toggled before READY";
        model.offset_current = 30.3 * model.odac_unit;
        raise_en();
        fork
            begin
                @(negedge KICK);
                flip_on = 1'b1;
            end
        join_none
        run_sequence(AT_READY, 1'b0);
        flip_on = 1'b0;
    endtask

    initial begin
        #1;
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "ctrl_tb: no +run=NAME");
        if (!(model.odac_unit > 0.0))
            $fatal(1, "ctrl_tb: the model's DAC unit is not positive");
        $display("run %s at %.1f MHz, DAC unit %.3f nA", run, clk_mhz, model.odac_unit * 1e9);

        // release reset off the clock edge, EN low
        tag = "reset";
        #(3.7 * period);
        check(PD_N === 1'b0 && AZ === 1'b0 && QEN === 1'b0 && KICK === 1'b0 && READY === 1'b0 && otrim === 6'd0,
              "outputs low in reset");
        RST_N = 1'b1;
        wait_edges(4);

        if (run == "sequence") run_full();
        else if (run == "search") run_search();
        else if (run == "enable") run_enable(EN_LONG);
        else if (run == "short") run_enable(EN_SHORT);
        else if (run == "reset") run_enable(RST_LONG);
        else if (run == "flip") run_flip();
        else $fatal(1, "ctrl_tb: unknown run %s", run);

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
