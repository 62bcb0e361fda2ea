// Coeta real-number model

`timescale 1ns / 1ps

module coeta_model (
  input  logic       clk, rst_n, pd, dem_en,
  input  logic [8:0] trim,
  input  real        temp_c,
  output real        out,
  output logic       ready
);

  localparam int STATES = 16;
  localparam int BITS = 9;
  localparam int MAX_TEMPS = 5;

  // Sequencer
  logic [15:0] ra, rb, rc;
  logic [8:0]  tq;
  logic        smp_en, rst_en, vcmz_en, hold_en, pre_en, su, pdq;

  coeta_sequencer sequencer (
    .clk, .rst_n, .pd, .dem_en, .trim,
    .ra, .rb, .rc, .tq,
    .smp_en, .rst_en, .vcmz_en, .hold_en, .pre_en, .su, .pdq, .ready
  );

  // Parameter file
  string names[$];
  real   values[$];

  function automatic real param(input string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "coeta_model: no parameter %s in the parameter file", name);
    return 0.0;
  endfunction

  task automatic read_params();
    string path, line, name;
    real value;
    int fd, count, number;
    if (!$value$plusargs("coeta_params=%s", path)) $fatal(1, "coeta_model: no +coeta_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "coeta_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      name = "";
      count = $sscanf(line, "%s = %f", name, value);
      if (count == 2) begin
        names.push_back(name);
        values.push_back(value);
      end else if (!(name == "" || name.substr(0, 0) == "#")) begin
        $fatal(1, "coeta_model: %s line %0d is not 'name = value': %s", path, number, line);
      end
    end
    $fclose(fd);
  endtask

  // Temperature table, one row a temperature point
  localparam int VCM = STATES, VOS = STATES + 1, GAIN = STATES + 2, CP = STATES + 3;
  localparam int CHARGE = STATES + 4, ROUT = STATES + 5, KICK = STATES + 6, QUANTITIES = STATES + 7;

  int  temps;
  real temp_at[MAX_TEMPS];
  real table_at[MAX_TEMPS][QUANTITIES];

  // Capacitors in unit cells, unit cell, precharge time constant
  real cs_units, ci_fixed_units, bit_units[BITS], core_load_units, unit_cap;
  real precharge_tau;

  initial begin
    read_params();
    temps = $rtoi(param("temp_points"));
    if (temps < 1 || temps > MAX_TEMPS) $fatal(1, "coeta_model: temp_points %0d outside 1 to %0d", temps, MAX_TEMPS);
    for (int t = 0; t < temps; t++) begin
      temp_at[t] = param($sformatf("temp_%0d", t));
      for (int s = 0; s < STATES; s++) table_at[t][s] = param($sformatf("vcore_t%0d_s%0d", t, s));
      table_at[t][VCM]    = param($sformatf("vcm_t%0d", t));
      table_at[t][VOS]    = param($sformatf("vos_t%0d", t));
      table_at[t][GAIN]   = param($sformatf("ota_gain_t%0d", t));
      table_at[t][CP]     = param($sformatf("cp_units_t%0d", t));
      table_at[t][CHARGE] = param($sformatf("injection_t%0d", t));
      table_at[t][ROUT]   = param($sformatf("core_rout_t%0d", t));
      table_at[t][KICK]   = param($sformatf("kick_t%0d", t));
    end
    cs_units        = param("cs_units");
    ci_fixed_units  = param("ci_fixed_units");
    core_load_units = param("core_load_units");
    for (int b = 0; b < BITS; b++) bit_units[b] = param($sformatf("cdac_bit%0d_units", b));
    unit_cap        = param("unit_cap_f");
    precharge_tau   = param("precharge_tau_s");
  end

  // Lagrange interpolation of one quantity over the temperature points
  function automatic real at_temp(input int quantity);
    real sum, weight;
    sum = 0.0;
    for (int i = 0; i < temps; i++) begin
      weight = 1.0;
      for (int j = 0; j < temps; j++)
        if (j != i) weight = weight * (temp_c - temp_at[j]) / (temp_at[i] - temp_at[j]);
      sum += weight * table_at[i][quantity];
    end
    return sum;
  endfunction

  // Ci at a code: bits that are low sit in Ci
  function automatic real ci_units(input logic [8:0] code);
    real units;
    units = ci_fixed_units;
    for (int b = 0; b < BITS; b++) if (!code[b]) units += bit_units[b];
    return units;
  endfunction

  function automatic real seconds();
    return $realtime * 1e-9;
  endfunction

  // Core: static state level, settling after each rising edge
  int  state;
  real vcore_start, vcore_target, vcore_time, tau_core;
  real vcore;

  function automatic int rotation_state(input logic [15:0] a);
    for (int u = 0; u < STATES; u++) if (a[u]) return u;
    return -1;
  endfunction

  function automatic real vcore_now();
    return vcore_target + (vcore_start - vcore_target) * $exp(-(seconds() - vcore_time) / tau_core);
  endfunction

  // Integrator terms of the last REF step, in volts
  real g, ci, term_core, term_kick, term_offset, term_vcm, term_injection, otaout;
  real sample_sum, kick_sum;
  int  samples;

  // Rising edge: rotation step
  always @(posedge clk or negedge rst_n) begin
    #1;
    vcore = vcore_now();
    tau_core = at_temp(ROUT) * (core_load_units + cs_units) * unit_cap;
    state = rotation_state(ra);
    vcore_target = (pdq || state < 0 || !rst_n) ? 0.0 : at_temp(state);
    vcore_start = vcore;
    vcore_time = seconds();
  end

  // Falling edge: sample and REF step
  // The Cs kick residue comes from a block simulation of the core in one state, so the
  // sample is the settled core level plus that residue.
  always @(negedge clk) begin
    vcore = vcore_now();
    if (rst_en) begin
      sample_sum = 0.0;
      kick_sum = 0.0;
      samples = 0;
    end
    if (smp_en) begin
      sample_sum += vcore + at_temp(KICK);
      kick_sum += vcore + at_temp(KICK) - vcore_target;
      samples++;
    end
    if (vcmz_en && !hold_en) begin
      ci = ci_units(tq);
      g = STATES * cs_units / ci;
      term_core      = cs_units / ci * (sample_sum - kick_sum);
      term_kick      = cs_units / ci * kick_sum;
      term_offset    = (1.0 + g) * at_temp(VOS);
      term_vcm       = -at_temp(CP) * at_temp(VCM) / ci;
      term_injection = at_temp(CHARGE) / ci;
      otaout = (term_core + term_kick + term_offset + term_vcm + term_injection) / (1.0 + (1.0 + g) / at_temp(GAIN));
    end
  end

  // Output: precharge, hold, clear
  real out_time;
  initial begin
    out = 0.0;
    out_time = 0.0;
    vcore_start = 0.0;
    vcore_target = 0.0;
    vcore_time = 0.0;
    tau_core = 1e-6;
  end

  always @(clk or pdq or rst_n) begin
    #2;
    if (!rst_n || pdq) out = 0.0;
    else if (pre_en) out = vcore_now() + (out - vcore_now()) * $exp(-(seconds() - out_time) / precharge_tau);
    else if (hold_en && !clk) out = otaout;
    out_time = seconds();
  end

endmodule
