// KRIQ control cycle counts and offset search

`timescale 1ns / 1ps

module counts_tb;

    localparam int SEARCH_DELAY = 32;
    localparam int ZERO_CYCLES = 4;
    localparam int REGEN_CYCLES = 16;
    localparam int TRIM_BITS = 6;
    localparam int SEARCH_CYCLES = TRIM_BITS * (ZERO_CYCLES + REGEN_CYCLES);
    localparam int KICK_WIDTH = 8;
    localparam int READY_DELAY = 1536;
    localparam int STEP_LIMIT = 4000;

    // master and comparator as the search sees them
    // The master regenerates from its net current once the short opens, and
    // the comparator follows after CMP_DELAY_NS. Until then CMP shows the
    // opposite of the coming decision, the worst stale value for the search.
    localparam real CMP_DELAY_NS = 185.0;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    logic CMP = 1'b0;
    wire  PD_N, AZ, QEN, KICK, READY;
    wire  OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0;
    wire  [5:0] otrim = {OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0};

    real     clk_mhz;
    realtime period;
    realtime t_en_rise, t_en_fall, t_sync, t_az_rise, t_az_fall, t_kick_rise, t_kick_fall;
    realtime t_ready_rise, t_pd_n_fall, t_kick_drop, t_ready_drop, t_qen_drop, t_flip;
    string   step;
    int      cycle = 0;
    int      step_start = 0;
    int      passed = 0;
    int      failed = 0;

    // master offset in DAC steps, and whether the model drives CMP
    real     offset_steps = 0.0;
    bit      model_on = 1'b0;
    bit      decision;
    int      az_pulses = 0;
    real     offset_list[] = '{0.0, 0.3, -0.3, 0.7, -0.7, 12.4, -12.4, 25.6, -25.6, 31.2, -31.2, 40.0, -40.0};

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
    always @(negedge QEN) t_qen_drop = $realtime;

    // master and comparator model
    // net current in steps during the search: code - 32 from the DAC plus the
    // offset; the DAC adds its half step once the search is over
    always @(posedge AZ) begin
        az_pulses++;
        if (model_on) begin
            decision = (real'(otrim) - 32.0 + offset_steps) > 0.0;
            CMP = ~decision;
        end
    end

    always @(negedge AZ) begin
        if (model_on) begin
            decision = (real'(otrim) - 32.0 + offset_steps) > 0.0;
            #(CMP_DELAY_NS) CMP = decision;
        end
    end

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

    // EN low for less than a clock period, between two edges
    task automatic pulse_en_low(input real fraction);
        @(posedge CLK);
        #(0.2 * period);
        drop_en();
        #(fraction * period - 0.001);
        EN = 1'b1;
        t_en_rise = $realtime;
    endtask

    // the code that the search must find for an offset in steps
    function automatic int expected_code(input real offset);
        int code;
        code = 0;
        for (int k = TRIM_BITS - 1; k >= 0; k--) begin
            code += 1 << k;
            if (real'(code) - 32.0 + offset > 0.0) code -= 1 << k;
        end
        return code;
    endfunction

    // search timing, code and KICK
    task automatic measure_search(input string tag);
        @(posedge dut.en_sync) t_sync = $realtime;
        @(posedge AZ) t_az_rise = $realtime;
        check_int({tag, " sync to first AZ (cycles)"}, cycles(t_sync, t_az_rise), SEARCH_DELAY);
        check_true({tag, ": QEN low in the search"}, !QEN && !KICK);
        @(negedge AZ) t_az_fall = $realtime;
        check_int({tag, " AZ width (cycles)"}, cycles(t_az_rise, t_az_fall), ZERO_CYCLES);
        @(posedge AZ) t_az_rise = $realtime;
        check_int({tag, " AZ open to next bit (cycles)"}, cycles(t_az_fall, t_az_rise), REGEN_CYCLES);
        @(posedge KICK) t_kick_rise = $realtime;
        check_int({tag, " sync to KICK rise (cycles)"}, cycles(t_sync, t_kick_rise),
                  SEARCH_DELAY + SEARCH_CYCLES);
        check_true({tag, ": QEN rises with KICK"}, QEN);
        @(negedge KICK) t_kick_fall = $realtime;
        check_int({tag, " KICK width (cycles)"}, cycles(t_kick_rise, t_kick_fall), KICK_WIDTH);
        check_true({tag, ": QEN holds after KICK"}, QEN);
    endtask

    task automatic measure_ready(input string tag, input realtime t_from, input int expected);
        @(posedge READY) t_ready_rise = $realtime;
        check_int({tag, " to READY rise (cycles)"}, cycles(t_from, t_ready_rise), expected);
    endtask

    task automatic check_outputs_low(input string tag, input realtime t_fall);
        check_true({tag, ": PD_N, AZ, QEN, KICK and READY low"}, !PD_N && !AZ && !QEN && !KICK && !READY);
        check_true({tag, ": code cleared"}, otrim == 6'd0);
        $display("%s EN fall to output fall (ns) = %.3f", tag, t_fall - t_en_fall);
        check_true({tag, ": output falls with EN"}, t_fall == t_en_fall);
    endtask

    // one search with a known offset
    task automatic search_with_offset(input real offset);
        string tag;
        int found;
        real residue;
        tag = $sformatf("offset %.2f steps", offset);
        start_step(tag);
        drop_en();
        repeat (4) @(posedge CLK);
        offset_steps = offset;
        az_pulses = 0;
        raise_en();
        @(posedge KICK);
        #1ps;
        found = otrim;
        check_int({tag, ": code found"}, found, expected_code(offset));
        check_int({tag, ": AZ pulses"}, az_pulses, TRIM_BITS);
        residue = real'(found) - 31.5 + offset;
        $display("%s: residue with the half step (steps) = %.2f", tag, residue);
        if (offset < 31.5 && offset > -31.5)
            check_true({tag, ": residue within half a step"}, residue <= 0.5 && residue >= -0.5);
        repeat (KICK_WIDTH + 4) @(posedge CLK);
        check_true({tag, ": code holds after KICK"}, otrim == found);
    endtask

    // flip CMP and return the time the counter sees it
    task automatic flip_cmp();
        CMP = ~CMP;
        @(dut.cmp_sync) t_flip = $realtime;
    endtask

    initial begin
        #1;
        $display("clock (MHz) = %.1f", clk_mhz);

        // reset released off the clock edge
        start_step("reset");
        #(3.7 * period);
        check_true("reset: outputs low", !PD_N && !AZ && !QEN && !KICK && !READY && otrim == 6'd0);
        RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        check_true("reset: PD_N low while EN low", !PD_N);

        // full sequence, CMP ignored once READY is high
        start_step("full sequence");
        model_on = 1'b1;
        offset_steps = 7.3;
        raise_en();
        #1ps;
        check_true("PD_N high with EN", PD_N);
        measure_search("first");
        check_int("first: code found", otrim, expected_code(offset_steps));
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
        check_true("drop at READY: QEN falls with EN", t_qen_drop == t_en_fall);
        repeat (4) @(posedge CLK);

        // EN drop in the middle of the search
        start_step("EN drop in the search");
        raise_en();
        @(posedge AZ);
        @(posedge AZ);
        repeat (ZERO_CYCLES + 3) @(posedge CLK);
        #(0.4 * period);
        drop_en();
        check_outputs_low("drop in search", t_pd_n_fall);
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
        #1ps;
`ifndef GATE_LEVEL
        check_true("sequencer back at start", dut.state == dut.START && dut.count == 0
                   && !dut.kick_q && !dut.ready_q && !dut.qen_q && !dut.az_q);
`endif

        // restart after the drop
        start_step("restart");
        repeat (3) @(posedge CLK);
        raise_en();
        measure_search("restart");
        measure_ready("restart KICK rise", t_kick_rise, READY_DELAY);

        // EN low for less than a clock period with READY high restarts everything
        start_step("short EN pulse at READY");
        pulse_en_low(0.4);
        check_true("short pulse: READY fell", t_ready_drop == t_en_fall);
        check_true("short pulse: QEN fell", t_qen_drop == t_en_fall);
`ifndef GATE_LEVEL
        check_true("short pulse: sequencer cleared", dut.state == dut.START && !dut.ready_q
                   && !dut.qen_q && dut.code == 6'd0);
`endif
        check_true("short pulse: READY low after EN returns", !READY && !QEN);
        measure_search("after short pulse");
        check_int("after short pulse: code found", otrim, expected_code(offset_steps));
        measure_ready("after short pulse KICK rise", t_kick_rise, READY_DELAY);

        // EN low for less than a clock period in the search
        start_step("short EN pulse in the search");
        drop_en();
        repeat (4) @(posedge CLK);
        raise_en();
        @(posedge AZ);
        @(posedge AZ);
        pulse_en_low(0.3);
        check_true("short pulse in search: cleared", otrim == 6'd0 && !AZ && !QEN);
        measure_search("after short pulse in search");
        check_int("after short pulse in search: code found", otrim, expected_code(offset_steps));

        // RST_N mid-run clears like EN
        start_step("RST_N mid-run");
        repeat (100) @(posedge CLK);
        #(0.5 * period);
        RST_N = 1'b0;
        t_en_fall = $realtime;
        #1ps;
        check_outputs_low("RST_N low", t_pd_n_fall);
        #(0.3 * period);
        RST_N = 1'b1;
        measure_search("after RST_N");

        // CMP flips during KICK and before READY leave READY's count alone
        start_step("CMP flips");
        drop_en();
        repeat (4) @(posedge CLK);
        raise_en();
        @(posedge KICK) t_kick_rise = $realtime;
        model_on = 1'b0;
        @(posedge CLK);
        flip_cmp();
        check_true("CMP flip seen during KICK", KICK);
        @(negedge KICK);
        repeat (READY_DELAY / 3) @(posedge CLK);
        #(0.2 * period);
        flip_cmp();
        check_true("CMP flip seen before READY", !READY);
        measure_ready("KICK rise with CMP flips", t_kick_rise, READY_DELAY);

        // searches over the DAC's range with a stale comparator
        model_on = 1'b1;
        foreach (offset_list[k]) search_with_offset(offset_list[k]);

        $display("ctrl-counts: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "FAIL %0d checks", failed);
        $finish;
    end

endmodule
