// KRIQ real-number model
`timescale 1ns/1ps

module kriq_model #(
  parameter real STEP_NS = 0.25,
  parameter bit  FILTER = 1'b1
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic [3:0] trim,
  input  logic       pd_n,
  input  logic       az,
  input  logic       qen,
  input  logic       kick,
  input  logic [5:0] otrim,
  output logic       cmp,
  output real        vq,
  output real        vmaster
);

  localparam int CODES = 16;
  localparam int MAX_POINTS = 64;

  // parameter file: scalar names and values, and the law tables by index
  string names[$];
  real   values[$];
  string params_path;
  bit    law_seen [CODES * MAX_POINTS * MAX_POINTS];
  bit    common_seen [CODES * MAX_POINTS * MAX_POINTS];
  bit    held_seen [CODES * MAX_POINTS * MAX_POINTS];
  bit    g_per_cm_seen [CODES * MAX_POINTS];

  // block figures at this corner
  real c1, c2, c12, c21, c1q, c2q, c_vq, r2, load;
  real g_sense_n1, g_sense_out, g_sense_master;
  real gm [CODES];
  real a3 [CODES];
  real a5 [CODES];
  real vcm [CODES];
  real law [CODES * MAX_POINTS * MAX_POINTS];
  real common [CODES * MAX_POINTS * MAX_POINTS];
  real held [CODES * MAX_POINTS * MAX_POINTS];
  real g_per_cm [CODES * MAX_POINTS];
  real gm_per_cm [CODES];
  real vq_min, vq_step, v_step;
  int  vq_points, v_points;
  real cmp_offset, cmp_delay_rise, cmp_delay_fall;
  real gmq, gmq_zero, gmq_max, gmq_min;
  real iq, g_vq, vq_bias, vdd;
  real odac_unit, odac_half, kick_current, az_ohm;
  real offset_current;

  // state: N1, OUT, master, VQ, and C2q's node behind R2
  real v1, v2, vm, vqc;
  logic cmp_target, cmp_delayed;

  function automatic real par(input string name);
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "kriq_model: parameter %s is missing from %s", name, params_path);
    return 0.0;
  endfunction

  // Read every 'name value' line; anything else stops the run
  task automatic read_params();
    int    fd, count, line_number, code, q, k;
    string line, name, part;
    real   value;
    if (!$value$plusargs("kriq_params=%s", params_path))
      $fatal(1, "kriq_model: no +kriq_params=FILE");
    fd = $fopen(params_path, "r");
    if (fd == 0)
      $fatal(1, "kriq_model: cannot open %s", params_path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %g", name, value);
      if (count != 2 || value != value)
        $fatal(1, "kriq_model: %s line %0d is not 'name value': %s", params_path, line_number, line);
      // tables are named law_cCC_qQQ_vVV, cmm_cCC_qQQ_vVV, sla_cCC_qQQ_vVV and gcm_cCC_qQQ
      if ((name.len() == 15 || name.len() == 11) && name.substr(3, 4) == "_c" && name.substr(7, 8) == "_q") begin
        part = name.substr(5, 6);
        code = part.atoi();
        part = name.substr(9, 10);
        q = part.atoi();
        k = 0;
        if (name.len() == 15) begin
          part = name.substr(13, 14);
          k = part.atoi();
        end
        if (code < 0 || code >= CODES || q < 0 || q >= MAX_POINTS || k < 0 || k >= MAX_POINTS)
          $fatal(1, "kriq_model: %s line %0d has a table index out of range", params_path, line_number);
        part = name.substr(0, 2);
        if (part == "law" && name.len() == 15) begin
          law[law_index(code, q, k)] = value;
          law_seen[law_index(code, q, k)] = 1'b1;
        end else if (part == "cmm" && name.len() == 15) begin
          common[law_index(code, q, k)] = value;
          common_seen[law_index(code, q, k)] = 1'b1;
        end else if (part == "sla" && name.len() == 15) begin
          held[law_index(code, q, k)] = value;
          held_seen[law_index(code, q, k)] = 1'b1;
        end else if (part == "gcm" && name.len() == 11) begin
          g_per_cm[code * MAX_POINTS + q] = value;
          g_per_cm_seen[code * MAX_POINTS + q] = 1'b1;
        end else
          $fatal(1, "kriq_model: %s line %0d names an unknown table: %s", params_path, line_number, name);
      end else begin
        names.push_back(name);
        values.push_back(value);
      end
    end
    $fclose(fd);
  endtask

  function automatic int law_index(input int code, input int q, input int k);
    return (code * MAX_POINTS + q) * MAX_POINTS + k;
  endfunction

  task automatic load_params();
    string key;
    read_params();
    c1 = par("c1_f");
    c2 = par("c2_f");
    c12 = par("c12_f");
    c21 = par("c21_f");
    g_sense_n1 = par("g_sense_n1_s");
    g_sense_out = par("g_sense_out_s");
    g_sense_master = par("g_sense_master_s");
    c1q = par("c1q_f");
    c2q = par("c2q_f");
    c_vq = par("c_vq_f");
    r2 = par("r2_drawn_ohm");
    load = par("load_f");
    vq_min = par("vq_min");
    vq_step = par("vq_step");
    v_step = par("v_step");
    vq_points = int'(par("vq_points"));
    v_points = int'(par("v_points"));
    if (vq_points < 2 || vq_points > MAX_POINTS || v_points < 2 || v_points > MAX_POINTS)
      $fatal(1, "kriq_model: law grid of %0d by %0d points", vq_points, v_points);
    cmp_offset = par("cmp_offset_v");
    cmp_delay_rise = par("cmp_delay_rise_s");
    cmp_delay_fall = par("cmp_delay_fall_s");
    gmq = par("gmq_s");
    gmq_zero = par("gmq_zero_a");
    gmq_max = par("gmq_max_a");
    gmq_min = par("gmq_min_a");
    iq = par("iq_a");
    g_vq = par("g_vq_s");
    vq_bias = par("vq_bias");
    vdd = par("vdd");
    odac_unit = par("odac_unit_a");
    odac_half = par("odac_half_a");
    kick_current = par("kick_a");
    az_ohm = par("az_ohm");
    offset_current = 0.0;
    void'($value$plusargs("kriq_offset_a=%g", offset_current));
    for (int code = 0; code < CODES; code++) begin
      gm[code] = par($sformatf("gm_c%02d", code));
      a3[code] = par($sformatf("a3_c%02d", code));
      a5[code] = par($sformatf("a5_c%02d", code));
      vcm[code] = par($sformatf("vcm_c%02d", code));
      gm_per_cm[code] = par($sformatf("gm_per_cm_c%02d", code));
      for (int q = 0; q < vq_points; q++) begin
        if (!g_per_cm_seen[code * MAX_POINTS + q])
          $fatal(1, "kriq_model: gcm_c%02d_q%02d is missing from %s", code, q, params_path);
        for (int k = 0; k < v_points; k++)
          if (!law_seen[law_index(code, q, k)] || !common_seen[law_index(code, q, k)]
              || !held_seen[law_index(code, q, k)])
            $fatal(1, "kriq_model: law point c%02d q%02d v%02d is missing from %s", code, q, k, params_path);
      end
    end
    if (c1 <= 0 || c2 <= 0 || c1q <= 0 || c2q <= 0 || c_vq <= 0 || r2 <= 0 || gmq <= 0 || az_ohm <= 0)
      $fatal(1, "kriq_model: a capacitance, resistance or transconductance is not positive");
  endtask

  // Input pair: odd polynomial fitted to the large-signal curve, held
  // flat beyond the fitted 0.35 V
  function automatic real i_in(input real x, input int code);
    real xc;
    xc = x > 0.35 ? 0.35 : (x < -0.35 ? -0.35 : x);
    return gm[code] * xc + a3[code] * xc ** 3 + a5[code] * xc ** 5;
  endfunction

  // Bilinear interpolation of a table in |v| and VQ
  localparam int LAW = 0, COMMON = 1, HELD = 2;

  function automatic real lookup(input int which, input real magnitude, input real vq_now, input int code);
    real x, y, fx, fy, low, high;
    int  k, q;
    y = (vq_now - vq_min) / vq_step;
    if (y < 0) y = 0;
    if (y > vq_points - 1) y = vq_points - 1;
    q = int'($floor(y));
    if (q > vq_points - 2) q = vq_points - 2;
    fy = y - q;
    x = magnitude / v_step;
    k = int'($floor(x));
    if (k > v_points - 2) k = v_points - 2;
    fx = x - k;
    case (which)
      COMMON: begin
        low = common[law_index(code, q, k)] + fx * (common[law_index(code, q, k + 1)] - common[law_index(code, q, k)]);
        high = common[law_index(code, q + 1, k)]
               + fx * (common[law_index(code, q + 1, k + 1)] - common[law_index(code, q + 1, k)]);
      end
      HELD: begin
        low = held[law_index(code, q, k)] + fx * (held[law_index(code, q, k + 1)] - held[law_index(code, q, k)]);
        high = held[law_index(code, q + 1, k)]
               + fx * (held[law_index(code, q + 1, k + 1)] - held[law_index(code, q + 1, k)]);
      end
      default: begin
        low = law[law_index(code, q, k)] + fx * (law[law_index(code, q, k + 1)] - law[law_index(code, q, k)]);
        high = law[law_index(code, q + 1, k)] + fx * (law[law_index(code, q + 1, k + 1)] - law[law_index(code, q + 1, k)]);
      end
    endcase
    return low + fy * (high - low);
  endfunction

  // Output law i_o(v, VQ): the measured current of a transconductor with zero
  // input into its own outputs, common mode floating, odd in v
  function automatic real i_out(input real v, input real vq_now, input int code);
    return (v < 0 ? -1.0 : 1.0) * lookup(LAW, v < 0 ? -v : v, vq_now, code);
  endfunction

  // Slaves' output law: the same with the common mode held at VCM, as the
  // correction loops hold it, which leaves out the master's third order
  function automatic real i_slave(input real v, input real vq_now, input int code);
    return (v < 0 ? -1.0 : 1.0) * lookup(HELD, v < 0 ? -v : v, vq_now, code);
  endfunction

  // Master's common mode, less VCM, even in v
  function automatic real master_common(input real v, input real vq_now, input int code);
    return lookup(COMMON, v < 0 ? -v : v, vq_now, code);
  endfunction

  // Slaves' change of conductance a volt of common mode
  function automatic real slave_g_per_cm(input real vq_now, input int code);
    real y;
    int  q;
    y = (vq_now - vq_min) / vq_step;
    if (y < 0) y = 0;
    if (y > vq_points - 1) y = vq_points - 1;
    q = int'($floor(y));
    if (q > vq_points - 2) q = vq_points - 2;
    return g_per_cm[code * MAX_POINTS + q]
           + (y - q) * (g_per_cm[code * MAX_POINTS + q + 1] - g_per_cm[code * MAX_POINTS + q]);
  endfunction

  // Gm cell into VQ, saturating at its measured currents
  function automatic real i_gmq(input real x);
    if (x >= 0)
      return gmq_zero + gmq_max * $tanh(gmq * x / gmq_max);
    return gmq_zero - gmq_min * $tanh(gmq * x / gmq_min);
  endfunction

  // Offset trim current into the master, half a step down while QEN is low
  function automatic real i_odac();
    return odac_unit * (2.0 * otrim - 63.0) + (qen ? 0.0 : odac_half);
  endfunction

  // Node equations
  task automatic derivatives(input real s1, s2, sm, sq, sqc,
                             output real d1, d2, dm, dq, dqc);
    real vin, i_loop, common_shift, g_shift, gm_scale, i1, i2, c2_load, determinant;
    int  code;
    code = trim;
    vin = inp - inn;

    // Slaves on N1 and OUT. The correction loops hold their common mode at the
    // master's, which leaves its own as the master sits at v0: that moves the
    // slaves' conductance and, at their inputs, the transconductance of S2 to S4.
    d1 = 0.0;
    d2 = 0.0;
    if (FILTER) begin
      common_shift = master_common(sm, sq, code);
      g_shift = slave_g_per_cm(sq, code) * common_shift;
      gm_scale = 1.0 + gm_per_cm[code] * common_shift;
      i1 = i_in(vin, code) + gm_scale * (i_in(-s2, code) + i_in(-s1, code))
           + 3.0 * (i_slave(s1, sq, code) - g_shift * s1) - g_sense_n1 * s1;
      i2 = gm_scale * i_in(s1, code) + i_slave(s2, sq, code) - g_shift * s2 - g_sense_out * s2;

      // gate-drain coupling of S2 and S4 between N1 and OUT
      c2_load = c2 + load / 2.0;
      determinant = c1 * c2_load - c12 * c21;
      d1 = (c2_load * i1 - c12 * i2) / determinant;
      d2 = (c1 * i2 - c21 * i1) / determinant;
    end

    // master with C1q
    dm = (i_out(sm, sq, code) - g_sense_master * sm + offset_current + i_odac() + (kick ? kick_current : 0.0)
          - (az ? sm / az_ohm : 0.0)) / c1q;

    // Gm cell picked by the comparator, less the reference, into R2 and C2q
    i_loop = (cmp_delayed ? i_gmq(sm) : i_gmq(-sm)) - iq - g_vq * (sq - vq_bias);
    dq = (i_loop - (sq - sqc) / r2) / c_vq;
    dqc = (sq - sqc) / r2 / c2q;
  endtask

  // Fourth-order Runge-Kutta step
  task automatic step(input real h);
    real k1[5], k2[5], k3[5], k4[5];
    derivatives(v1, v2, vm, vq, vqc, k1[0], k1[1], k1[2], k1[3], k1[4]);
    derivatives(v1 + h / 2 * k1[0], v2 + h / 2 * k1[1], vm + h / 2 * k1[2], vq + h / 2 * k1[3],
                vqc + h / 2 * k1[4], k2[0], k2[1], k2[2], k2[3], k2[4]);
    derivatives(v1 + h / 2 * k2[0], v2 + h / 2 * k2[1], vm + h / 2 * k2[2], vq + h / 2 * k2[3],
                vqc + h / 2 * k2[4], k3[0], k3[1], k3[2], k3[3], k3[4]);
    derivatives(v1 + h * k3[0], v2 + h * k3[1], vm + h * k3[2], vq + h * k3[3], vqc + h * k3[4],
                k4[0], k4[1], k4[2], k4[3], k4[4]);
    v1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]);
    v2 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]);
    vm += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2]);
    vq += h / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3]);
    vqc += h / 6 * (k1[4] + 2 * k2[4] + 2 * k3[4] + k4[4]);
  endtask

  // Comparator delays, rise and fall measured apart
  always @(cmp_target)
    if (cmp_target)
      cmp_delayed <= #(cmp_delay_rise * 1e9) 1'b1;
    else
      cmp_delayed <= #(cmp_delay_fall * 1e9) 1'b0;

  // The comparator's output is held low while powered down
  assign cmp = pd_n & cmp_delayed;

  initial begin
    load_params();
    v1 = 0.0;
    v2 = 0.0;
    vm = 0.0;
    vq = 0.0;
    vqc = 0.0;
    cmp_target = 1'b0;
    cmp_delayed = 1'b0;
    forever begin
      #(STEP_NS);
      if (pd_n !== 1'b1) begin
        v1 = 0.0;
        v2 = 0.0;
        vm = 0.0;
        vq = 0.0;
        vqc = 0.0;
      end else begin
        step(STEP_NS * 1e-9);

        // master outputs and VQ stop at the rails
        if (vm > 0.6) vm = 0.6;
        if (vm < -0.6) vm = -0.6;
        if (vq > vdd) vq = vdd;
        if (vq < 0.0) vq = 0.0;

        // presets hold VQ and C2q at VSS until QEN
        if (qen !== 1'b1) begin
          vq = 0.0;
          vqc = 0.0;
        end
      end
      cmp_target = pd_n === 1'b1 && vm > cmp_offset;
    end
  end

  assign vmaster = vm;
  always @(v2, trim) begin
    outp = vcm[trim] + v2 / 2.0;
    outn = vcm[trim] - v2 / 2.0;
  end

endmodule
