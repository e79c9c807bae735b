// KRIQ control cycle counts

`timescale 1ns / 1ps

module counts_tb;

    localparam int KICK_DELAY = 32;
    localparam int KICK_WIDTH = 8;
    localparam int READY_DELAY = 1536;
    localparam int STEP_LIMIT = 4000;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    logic CMP = 1'b0;
    wire  PD_N, KICK, READY;

    real     clk_mhz;
    realtime period;
    realtime t_en_rise, t_en_fall, t_sync, t_kick_rise, t_kick_fall, t_ready_rise;
    realtime t_pd_n_fall, t_kick_drop, t_ready_drop, t_flip;
    string   step;
    int      cycle = 0;
    int      step_start = 0;
    int      passed = 0;
    int      failed = 0;

    kriq_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .CMP(CMP),
        .PD_N(PD_N),
        .KICK(KICK),
        .READY(READY)
    );

    // clock from the plusarg, 10 MHz by default
    initial begin
        if (!$value$plusargs("clk_mhz=%f", clk_mhz)) clk_mhz = 10.0;
        period = 1000.0 / clk_mhz;
        forever #(period / 2.0) CLK = ~CLK;
    end

    // output fall times
    always @(negedge PD_N) t_pd_n_fall = $realtime;
    always @(negedge KICK) t_kick_drop = $realtime;
    always @(negedge READY) t_ready_drop = $realtime;

    // Every wait below is bounded by this watchdog, which counts clock cycles
    // since the last call to start_step.
    always @(posedge CLK) begin
        cycle++;
        if (cycle - step_start > STEP_LIMIT) begin
            $display("FAIL timeout in step '%s' after %0d cycles", step, STEP_LIMIT);
            $fatal(1);
        end
    end

    task automatic start_step(input string name);
        step = name;
        step_start = cycle;
        $display("step: %s", name);
    endtask

    function automatic int cycles(input realtime t_from, input realtime t_to);
        return int'((t_to - t_from) / period);
    endfunction

    task automatic check_int(input string name, input int value, input int expected);
        $display("%s = %0d", name, value);
        if (value == expected) begin
            passed++;
        end else begin
            $display("FAIL %s is %0d, expected %0d", name, value, expected);
            failed++;
        end
    endtask

    task automatic check_true(input string name, input bit condition);
        if (condition) begin
            passed++;
        end else begin
            $display("FAIL %s", name);
            failed++;
        end
    endtask

    // raise EN between clock edges
    task automatic raise_en();
        @(posedge CLK);
        #(0.3 * period);
        EN = 1'b1;
        t_en_rise = $realtime;
    endtask

    task automatic drop_en();
        EN = 1'b0;
        t_en_fall = $realtime;
        #1ps;
    endtask

    // EN rise to KICK rise and fall
    task automatic measure_kick(input string tag);
        @(posedge dut.en_sync) t_sync = $realtime;
        @(posedge KICK) t_kick_rise = $realtime;
        @(negedge KICK) t_kick_fall = $realtime;
        check_int({tag, " sync to KICK rise (cycles)"}, cycles(t_sync, t_kick_rise), KICK_DELAY);
        check_int({tag, " KICK width (cycles)"}, cycles(t_kick_rise, t_kick_fall), KICK_WIDTH);
    endtask

    task automatic measure_ready(input string tag, input realtime t_from, input int expected);
        @(posedge READY) t_ready_rise = $realtime;
        check_int({tag, " to READY rise (cycles)"}, cycles(t_from, t_ready_rise), expected);
    endtask

    task automatic check_outputs_low(input string tag, input realtime t_fall);
        check_true({tag, ": PD_N, KICK and READY low"}, !PD_N && !KICK && !READY);
        $display("%s EN fall to output fall (ns) = %.3f", tag, t_fall - t_en_fall);
        check_true({tag, ": output falls with EN"}, t_fall == t_en_fall);
    endtask

    // flip CMP and return the time the counter sees it
    task automatic flip_cmp();
        CMP = ~CMP;
        @(dut.cmp_last) t_flip = $realtime;
    endtask

    initial begin
        #1;
        $display("clock (MHz) = %.1f", clk_mhz);

        // reset released off the clock edge
        start_step("reset");
        #(3.7 * period);
        check_true("reset: outputs low", !PD_N && !KICK && !READY);
        RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        check_true("reset: PD_N low while EN low", !PD_N);

        // full sequence, CMP ignored once READY is high
        start_step("full sequence");
        raise_en();
        #1ps;
        check_true("PD_N high with EN", PD_N);
        measure_kick("first");
        measure_ready("first KICK rise", t_kick_rise, READY_DELAY);
        $display("first READY after EN (us) = %.3f", (t_ready_rise - t_en_rise) / 1000.0);
        flip_cmp();
        repeat (READY_DELAY + 100) @(posedge CLK);
        check_true("READY holds after CMP flip", READY);

        // EN drop while READY is high
        start_step("EN drop at READY");
        drop_en();
        check_outputs_low("drop at READY", t_ready_drop);
        check_true("drop at READY: PD_N falls with EN", t_pd_n_fall == t_en_fall);
        repeat (4) @(posedge CLK);

        // EN drop during KICK
        start_step("EN drop during KICK");
        raise_en();
        @(posedge KICK);
        repeat (KICK_WIDTH / 2) @(posedge CLK);
        #(0.4 * period);
        drop_en();
        check_outputs_low("drop in KICK", t_kick_drop);
        repeat (4) @(posedge CLK);

        // EN drop in the middle of the READY count
        start_step("EN drop in READY count");
        raise_en();
        @(posedge KICK);
        repeat (READY_DELAY / 2) @(posedge CLK);
        #(0.6 * period);
        drop_en();
        check_outputs_low("drop in count", t_pd_n_fall);

        // two edges through the synchroniser, one to clear
        repeat (3) @(posedge CLK);
        #1ps;
        check_true("sequencer back at start", dut.count == 0 && !dut.kick_q && !dut.settle_q && !dut.ready_q);

        // restart after the drop
        start_step("restart");
        raise_en();
        measure_kick("restart");
        measure_ready("restart KICK rise", t_kick_rise, READY_DELAY);

        // CMP flip during KICK is ignored, a flip before READY restarts its count
        start_step("CMP flips");
        drop_en();
        repeat (4) @(posedge CLK);
        raise_en();
        @(posedge KICK) t_kick_rise = $realtime;
        @(posedge CLK);
        flip_cmp();
        check_true("CMP flip seen during KICK", KICK);
        @(negedge KICK);
        repeat (READY_DELAY / 3) @(posedge CLK);
        #(0.2 * period);
        flip_cmp();
        check_true("CMP flip seen before READY", !READY);
        measure_ready("CMP flip", t_flip, READY_DELAY);
        check_int("KICK rise to READY rise with CMP flip (cycles)", cycles(t_kick_rise, t_ready_rise),
                  READY_DELAY + cycles(t_kick_rise, t_flip));

        $display("ctrl-counts: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "FAIL %0d checks", failed);
        $finish;
    end

endmodule
