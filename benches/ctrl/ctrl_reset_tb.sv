// KRIQ logic reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam int RESET_CYCLES = 12;
    localparam int RUN_CYCLES = 400;
    localparam int SEED = 7;

    // Inputs are unknown until the test asserts RST_N, as at power-up.
    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'bx;
    logic CMP = 1'bx;
    wire  PD_N, AZ, QEN, KICK, READY;
    wire  OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0;
    wire  [10:0] outputs = {PD_N, AZ, QEN, KICK, READY, OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0};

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

    real     clk_mhz;
    realtime period;
    string   names [0:10] = '{"PD_N", "AZ", "QEN", "KICK", "READY", "OTRIM5", "OTRIM4", "OTRIM3", "OTRIM2",
                              "OTRIM1", "OTRIM0"};
    string   phase = "power-up";
    bit      armed = 1'b0;
    int      x_outputs = 0;
    int      samples = 0;
    int      seed = SEED;

    initial begin
        if (!$value$plusargs("clk_mhz=%f", clk_mhz) || clk_mhz <= 0.0)
            $fatal(1, "ctrl_reset_tb: no +clk_mhz=F");
        period = 1000.0 / clk_mhz;
        forever #(period / 2.0) CLK = ~CLK;
    end

    // sample every output at both clock edges once RST_N has been asserted
    always @(CLK)
        if (armed) begin
            samples++;
            for (int k = 0; k < 11; k++)
                if (outputs[10 - k] !== 1'b0 && outputs[10 - k] !== 1'b1) begin
                    x_outputs++;
                    $display("FAIL %s: %s is %b at %.3f us", phase, names[k], outputs[10 - k], $realtime / 1000.0);
                end
        end

    // drive CMP as a comparator would, a level that changes between clock edges
    bit comparator_on = 1'b0;

    always @(posedge CLK)
        if (comparator_on && $urandom(seed) % 9 == 0) begin
            #(0.37 * period);
            CMP = ~CMP;
        end

    // hold reset with EN and CMP as given, give them levels, release, and run
    task automatic reset_case(input string name, input logic en_held, input logic cmp_held,
                              input logic en_run, input logic cmp_run);
        phase = name;
        comparator_on = 1'b0;
        @(posedge CLK);
        #(0.2 * period);
        RST_N = 1'b0;
        armed = 1'b1;
        EN = en_held;
        CMP = cmp_held;
        repeat (RESET_CYCLES) @(posedge CLK);
        #(0.6 * period);
        EN = en_run;
        CMP = cmp_run;
        repeat (2) @(posedge CLK);
        #(0.45 * period);
        RST_N = 1'b1;
        comparator_on = 1'b1;
        repeat (RUN_CYCLES / 2) @(posedge CLK);
        if (en_run !== 1'b1) begin
            #(0.3 * period);
            EN = 1'b1;
        end
        repeat (RUN_CYCLES / 2) @(posedge CLK);
        $display("%s: PD_N %b, KICK %b, QEN %b, READY %b, code %b%b%b%b%b%b after %0d cycles", name, PD_N, KICK,
                 QEN, READY, OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0, RUN_CYCLES);
    endtask

    initial begin
        $display("reset test at %.1f MHz", clk_mhz);
        #(2.3 * period);
        reset_case("EN and CMP unknown in reset", 1'bx, 1'bx, 1'b1, 1'b0);
        reset_case("EN high in reset", 1'b1, 1'b1, 1'b1, 1'b1);
        reset_case("EN low in reset", 1'b0, 1'b0, 1'b0, 1'b0);
        reset_case("EN unknown in reset, low after", 1'bx, 1'b0, 1'b0, 1'b1);
        $display("reset_samples = %0d", samples);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
