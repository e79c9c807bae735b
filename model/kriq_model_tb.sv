// KRIQ model testbench: cutoff, trim search and tones
`timescale 1ns/1ps

module kriq_model_tb #(
  parameter real STEP_NS = 0.25
);

  localparam real PI = 3.14159265358979;
  localparam real TARGET_DB = -3.0;
  localparam real SMALL_V = 2e-3;

  real        inp, inn, outp, outn, vq, vmaster;
  logic [3:0] trim;
  logic       pd_n, az, qen, kick, cmp;
  logic [5:0] otrim;

  kriq_model #(.STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .trim(trim), .pd_n(pd_n), .az(az),
    .qen(qen), .kick(kick), .otrim(otrim), .cmp(cmp), .vq(vq), .vmaster(vmaster)
  );

  // stimulus: DC plus one tone, updated on the model's own step
  real dc_in, tone_amp, tone_freq, tone_start;
  logic measuring;
  real acc_c [1:3];
  real acc_s [1:3];
  real acc_dc;
  int  samples;
  int  record_fd, record_every;

  initial begin
    dc_in = 0.0;
    tone_amp = 0.0;
    tone_freq = 1e6;
    tone_start = 0.0;
    measuring = 1'b0;
    record_fd = 0;
    record_every = 1;
    inp = 0.0;
    inn = 0.0;
    forever begin
      real t, vin, vout;
      #(STEP_NS);
      t = $realtime * 1e-9;
      vin = dc_in + tone_amp * $sin(2 * PI * tone_freq * (t - tone_start));
      inp = vin / 2;
      inn = -vin / 2;
      if (measuring) begin
        vout = outp - outn;
        acc_dc += vout;
        for (int h = 1; h <= 3; h++) begin
          acc_c[h] += vout * $cos(2 * PI * h * tone_freq * (t - tone_start));
          acc_s[h] += vout * $sin(2 * PI * h * tone_freq * (t - tone_start));
        end
        if (record_fd != 0 && samples % record_every == 0)
          $fdisplay(record_fd, "%.9e", vout);
        samples++;
      end
    end
  end

  // Snap a frequency so that one period is a whole number of blocks of steps:
  // one step for a gain, and the 16 points a period that a record keeps
  localparam int RECORD_POINTS = 16;

  function automatic int period_steps(input real freq, input int block);
    int blocks;
    blocks = int'($floor(1.0 / (freq * STEP_NS * 1e-9 * block) + 0.5));
    return (blocks < 1 ? 1 : blocks) * block;
  endfunction

  function automatic real coherent(input real freq, input int block);
    return 1.0 / (period_steps(freq, block) * STEP_NS * 1e-9);
  endfunction

  task automatic wait_seconds(input real seconds);
    #(seconds * 1e9);
  endtask

  // Average output over a window, input held at dc_in
  task automatic average_output(input real level, output real average);
    dc_in = level;
    tone_amp = 0.0;
    wait_seconds(1e-6);
    acc_dc = 0.0;
    samples = 0;
    measuring = 1'b1;
    wait_seconds(0.5e-6);
    measuring = 1'b0;
    average = acc_dc / samples;
  endtask

  // DC gain from two input levels
  task automatic dc_gain(output real gain);
    real high, low;
    average_output(SMALL_V, high);
    average_output(-SMALL_V, low);
    dc_in = 0.0;
    gain = (high - low) / (2 * SMALL_V);
  endtask

  // Harmonics 1 to 3 of one tone over whole periods, after at least 1 us and
  // one period of settling; a record keeps 16 points a period
  real amplitude [1:3];
  real phase;

  task automatic tone(input real amp, input real freq, input string record);
    real period;
    int  settle_periods, periods, block;
    block = record != "" ? RECORD_POINTS : 1;
    tone_freq = coherent(freq, block);
    period = 1.0 / tone_freq;
    settle_periods = int'($ceil(1e-6 / period));
    periods = 2 * settle_periods;
    dc_in = 0.0;
    tone_start = $realtime * 1e-9;
    tone_amp = amp;
    wait_seconds(settle_periods * period);
    for (int h = 1; h <= 3; h++) begin
      acc_c[h] = 0.0;
      acc_s[h] = 0.0;
    end
    samples = 0;
    if (record != "") begin
      record_fd = $fopen(record, "w");
      if (record_fd == 0)
        $fatal(1, "kriq_model_tb: cannot write %s", record);
      record_every = period_steps(freq, block) / RECORD_POINTS;
      $fdisplay(record_fd, "# amplitude %.9e frequency %.9e periods %0d points %0d", amp, tone_freq, periods,
                periods * RECORD_POINTS);
    end
    measuring = 1'b1;
    wait_seconds(periods * period);
    measuring = 1'b0;
    if (record_fd != 0) begin
      $fclose(record_fd);
      record_fd = 0;
    end
    tone_amp = 0.0;
    for (int h = 1; h <= 3; h++)
      amplitude[h] = 2.0 / samples * $sqrt(acc_c[h] ** 2 + acc_s[h] ** 2);
    phase = $atan2(acc_c[1], acc_s[1]);
  endtask

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Gain of a small tone relative to the DC gain, in dB
  task automatic relative_gain(input real freq, input real gain_dc, output real gain_db);
    tone(SMALL_V, freq, "");
    gain_db = db(amplitude[1] / SMALL_V / gain_dc);
  endtask

  // -3 dB cutoff by bisection on a log scale
  task automatic cutoff(input real gain_dc, output real f3);
    real low, high, middle, gain_db;
    low = 2e6;
    high = 40e6;
    for (int i = 0; i < 14; i++) begin
      middle = $sqrt(low * high);
      relative_gain(middle, gain_dc, gain_db);
      if (gain_db > TARGET_DB) low = middle;
      else high = middle;
    end
    f3 = $sqrt(low * high);
  endtask

  // Start-up as the transistor benches run it: PD_N, then KICK and QEN
  real settle, relock;

  task automatic start_up(input int code);
    trim = code;
    otrim = 6'd32;
    az = 1'b0;
    qen = 1'b0;
    kick = 1'b0;
    pd_n = 1'b0;
    #100 pd_n = 1'b1;
    #1600 begin
      kick = 1'b1;
      qen = 1'b1;
    end
    #400 kick = 1'b0;
    wait_seconds(settle - 2.1e-6);
  endtask

  // Cutoff at one code, with the loop settled
  task automatic run_ac(input int code);
    real gain_dc, gain_10m, f3;
    start_up(code);
    $display("model_vq = %.6f", vq);
    $display("model_v0 = %.6f", vmaster);
    dc_gain(gain_dc);
    relative_gain(10e6, gain_dc, gain_10m);
    cutoff(gain_dc, f3);
    $display("model_dc_gain = %.6f", gain_dc);
    $display("model_gain_10m_db = %.4f", gain_10m);
    $display("model_fc_hz = %.6e", f3);
  endtask

  // Trim search on the 10 MHz gain, as benches/kriq_trim.py runs it
  real gains [0:15];
  bit  seen [0:15];

  function automatic real distance(input real gain);
    return gain > TARGET_DB ? gain - TARGET_DB : TARGET_DB - gain;
  endfunction

  task automatic run_trim();
    int  low, high, middle, best;
    real gain;
    real gain_dc, f3;
    for (int code = 0; code < 16; code++) seen[code] = 0;
    start_up(8);
    low = 0;
    high = 16;
    while (low < high) begin
      middle = (low + high) / 2;
      if (!seen[middle]) begin
        trim = middle;
        wait_seconds(relock);
        dc_gain(gain_dc);
        relative_gain(10e6, gain_dc, gain);
        gains[middle] = gain;
        seen[middle] = 1;
        $display("model code %0d: gain at 10 MHz %.3f dB, VQ %.4f V", middle, gains[middle], vq);
      end
      if (gains[middle] >= TARGET_DB) high = middle;
      else low = middle + 1;
    end
    best = low > 15 ? 15 : low;
    if (low > 0) begin
      if (!seen[low - 1]) begin
        trim = low - 1;
        wait_seconds(relock);
        dc_gain(gain_dc);
        relative_gain(10e6, gain_dc, gain);
        gains[low - 1] = gain;
        seen[low - 1] = 1;
      end

      // nearer of the two codes, a tie to the lower
      if (low > 15 || distance(gains[low - 1]) <= distance(gains[low]))
        best = low - 1;
    end
    trim = best;
    wait_seconds(relock);
    dc_gain(gain_dc);
    cutoff(gain_dc, f3);
    $display("model_code_trimmed = %0d", best);
    $display("model_fc_trimmed_hz = %.6e", f3);
  endtask

  // Tones from a file of 'amplitude frequency' lines
  task automatic run_tones(input int code);
    string path, line;
    int    fd, count;
    real   amp, freq, gain_dc;
    int    index;
    if (!$value$plusargs("tones=%s", path))
      $fatal(1, "kriq_model_tb: no +tones=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kriq_model_tb: cannot open %s", path);
    start_up(code);
    dc_gain(gain_dc);
    $display("model_dc_gain = %.6f", gain_dc);
    index = 0;
    while ($fgets(line, fd)) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%g %g", amp, freq);
      if (count != 2)
        $fatal(1, "kriq_model_tb: unparsed tone line: %s", line);
      tone(amp, freq, $sformatf("tone_%03d.txt", index));
      $display("tone %0d %.6e %.6e", index, amp, tone_freq);
      index++;
    end
    $fclose(fd);
  endtask

  initial begin
    string mode;
    int    code;
    trim = 4'd8;
    otrim = 6'd32;
    pd_n = 1'b0;
    az = 1'b0;
    qen = 1'b0;
    kick = 1'b0;
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "kriq_model_tb: no +mode=ac|trim|tones");
    if (!$value$plusargs("code=%d", code))
      code = 8;
    if (!$value$plusargs("settle_us=%g", settle))
      settle = 16.0;
    settle = settle * 1e-6;
    if (!$value$plusargs("relock_us=%g", relock))
      relock = 12.0;
    relock = relock * 1e-6;
    if (mode == "ac")
      run_ac(code);
    else if (mode == "trim")
      run_trim();
    else if (mode == "tones")
      run_tones(code);
    else
      $fatal(1, "kriq_model_tb: unknown mode %s", mode);
    $finish;
  end

endmodule
