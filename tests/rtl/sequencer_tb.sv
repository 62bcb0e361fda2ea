// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF = 1.0e9 / 32768.0 / 2.0;
  localparam int READY_CYCLE = 33;
  localparam int CONV_FIRST = 15;
  localparam int CONV_PERIODS = 18;
  localparam int SAMPLES = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b1;
  logic        dem_en = 1'b1;
  logic [8:0]  trim = 9'd256;
  logic [15:0] ra, rb, rc;
  logic [8:0]  tq;
  logic        smp_en, rst_en, vcmz_en, hold_en, pre_en, su, pdq, ready;

  // Model around the RTL, read through its sequencer instance
  real  temp_c = 27.0;
  real  out;
  logic ready_pin;

  coeta_model model (.clk, .rst_n, .pd, .dem_en, .trim, .temp_c, .out, .ready(ready_pin));

  assign ra      = model.sequencer.ra;
  assign rb      = model.sequencer.rb;
  assign rc      = model.sequencer.rc;
  assign tq      = model.sequencer.tq;
  assign smp_en  = model.sequencer.smp_en;
  assign rst_en  = model.sequencer.rst_en;
  assign vcmz_en = model.sequencer.vcmz_en;
  assign hold_en = model.sequencer.hold_en;
  assign pre_en  = model.sequencer.pre_en;
  assign su      = model.sequencer.su;
  assign pdq     = model.sequencer.pdq;
  assign ready   = model.sequencer.ready;

  int failures = 0;
  int checks = 0;

  always #HALF clk = ~clk;

  // Report a failed check, printing the first few
  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("  FAIL at %0t: %s", $time, what);
    end
  endtask

  // Rotation lines expected in state s
  function automatic logic [47:0] rotation(int s, bit active);
    logic [15:0] a, b, c;
    for (int u = 0; u < 16; u++) begin
      int offset = (u - s + 16) % 16;
      a[u] = active && offset == 0;
      b[u] = active && offset >= 1 && offset <= 10;
      c[u] = active && offset >= 11;
    end
    return {c, b, a};
  endfunction

  // Outputs expected in wake-up cycle n
  task automatic expect_cycle(int n, int state, string tag);
    int  p;
    bit  conv;
    conv = n >= CONV_FIRST;
    p = conv ? (n - CONV_FIRST) % CONV_PERIODS : 0;
    check(pdq === 1'b0, $sformatf("%s cycle %0d pdq=%b", tag, n, pdq));
    check(su === (n == 1 || n == 2), $sformatf("%s cycle %0d su=%b", tag, n, su));
    check(pre_en === (n >= 2 && n <= 14), $sformatf("%s cycle %0d pre_en=%b", tag, n, pre_en));
    check(ready === (n >= READY_CYCLE), $sformatf("%s cycle %0d ready=%b", tag, n, ready));
    check(smp_en === (conv && p < SAMPLES), $sformatf("%s cycle %0d smp_en=%b", tag, n, smp_en));
    check(rst_en === ((conv && p == 0) || n <= 14), $sformatf("%s cycle %0d rst_en=%b", tag, n, rst_en));
    check(vcmz_en === (conv && p >= SAMPLES), $sformatf("%s cycle %0d vcmz_en=%b", tag, n, vcmz_en));
    check(hold_en === (conv && p == CONV_PERIODS - 1), $sformatf("%s cycle %0d hold_en=%b", tag, n, hold_en));
    check({rc, rb, ra} === rotation(state, 1'b1),
          $sformatf("%s cycle %0d rotation state %0d: ra=%h rb=%h rc=%h",
                    tag, n, state, ra, rb, rc));
  endtask

  // Everything off in power-down
  task automatic expect_off(string tag);
    check(pdq === 1'b1, $sformatf("%s pdq=%b", tag, pdq));
    check(ready === 1'b0, $sformatf("%s ready=%b", tag, ready));
    check({smp_en, rst_en, vcmz_en, hold_en, pre_en, su} === 6'b0,
          $sformatf("%s enables=%b", tag, {smp_en, rst_en, vcmz_en, hold_en, pre_en, su}));
    check({rc, rb, ra} === '0, $sformatf("%s rotation lines not all low", tag));
  endtask

  // Clearing period after PD while active: Ci reset, everything else off, core still rotating
  task automatic expect_clearing(int state, string tag);
    check(pdq === 1'b0, $sformatf("%s pdq=%b", tag, pdq));
    check(ready === 1'b0, $sformatf("%s ready=%b", tag, ready));
    check({smp_en, rst_en, vcmz_en, hold_en, pre_en, su} === 6'b010000,
          $sformatf("%s enables=%b", tag, {smp_en, rst_en, vcmz_en, hold_en, pre_en, su}));
    check({rc, rb, ra} === rotation(state, 1'b1),
          $sformatf("%s rotation state %0d: ra=%h rb=%h rc=%h", tag, state, ra, rb, rc));
  endtask

  // Count the samples of one whole conversion from period 0
  task automatic count_samples(output int samples, output int states);
    logic [15:0] seen;
    samples = 0;
    seen = '0;
    while (!(rst_en === 1'b1 && pre_en === 1'b0)) @(posedge clk) #1;
    for (int n = 0; n < CONV_PERIODS; n++) begin
      if (smp_en === 1'b1) begin
        samples++;
        for (int u = 0; u < 16; u++) if (ra[u] === 1'b1) seen[u] = 1'b1;
      end
      @(posedge clk) #1;
    end
    states = $countones(seen);
  endtask

  // Release power-down and check each cycle, with DEM_EN low in cycles dem_from to dem_to
  task automatic wake(int cycles, string tag, int dem_from = -1, int dem_to = -1);
    int state;
    bit frozen;
    @(negedge clk) pd = 1'b0;
    state = 0;
    for (int n = 0; n < cycles; n++) begin
      frozen = n >= dem_from && n <= dem_to;
      dem_en = !frozen;
      @(posedge clk) #1;
      if (n > 0) state = frozen ? 0 : (state + 1) % 16;
      expect_cycle(n, state, tag);
      @(negedge clk);
    end
    dem_en = 1'b1;
  endtask

  // Count the wake-up cycles to READY
  task automatic cycles_to_ready(output int count);
    @(negedge clk) pd = 1'b0;
    count = -1;
    for (int n = 0; n < 60 && count < 0; n++) begin
      @(posedge clk) #1;
      if (ready === 1'b1) count = n;
    end
  endtask

  // Count the high bits of a line group
  function automatic int ones(logic [15:0] bits);
    int count = 0;
    for (int i = 0; i < 16; i++) count += bits[i] === 1'b1;
    return count;
  endfunction

  // Monitor: everything off once RST_N falls, without a clock edge
  always @(negedge rst_n) begin
    #1;
    check({smp_en, rst_en, vcmz_en, hold_en, pre_en, su, ready} === 7'b0 && pdq === 1'b1
          && {rc, rb, ra} === '0 && tq === 9'd256,
          "outputs not cleared at once by RST_N");
  end

  // Monitor: phase and rotation rules after every rising edge
  always @(posedge clk) begin
    #1;
    if (pdq === 1'b1) begin
      check({smp_en, rst_en, vcmz_en, hold_en, pre_en, su, ready} === 7'b0,
            $sformatf("enables %b in power-down", {smp_en, rst_en, vcmz_en, hold_en, pre_en, su, ready}));
      check({rc, rb, ra} === '0, "rotation lines not all low in power-down");
    end else begin
      check(!(smp_en === 1'b1 && vcmz_en === 1'b1), "sample and REF step together");
      check(!(hold_en === 1'b1 && vcmz_en !== 1'b1), "hold closed with REF at VCM");
      check(!(smp_en === 1'b1 && pre_en === 1'b1), "sample during the precharge");
      for (int u = 0; u < 16; u++) begin
        int on;
        on = (ra[u] === 1'b1) + (rb[u] === 1'b1) + (rc[u] === 1'b1);
        check(on == 1, $sformatf("unit %0d on %0d branches", u, on));
      end
      check(ones(ra) == 1 && ones(rb) == 10 && ones(rc) == 5, "branches not in the 1:10:5 ratio");
    end
  end

  // Monitor: TRIM reaches tq only after two agreeing samples, and only in period 0
  // TRIM is kept from the last six rising edges, newest first.
  logic [8:0] trim_seen[6];
  int         trim_edges = 0;
  logic [8:0] tq_last = 9'd256;
  bit         period_0;

  always @(posedge clk) begin
    for (int i = 5; i > 0; i--) trim_seen[i] = trim_seen[i - 1];
    trim_seen[0] = trim;
    trim_edges++;
    #1;
    period_0 = rst_en === 1'b1 && smp_en === 1'b1;
    if (rst_n === 1'b1 && tq !== tq_last) begin
      bit agreed;
      agreed = 0;
      check(period_0, $sformatf("tq changed to %0d outside a conversion's period 0", tq));
      for (int i = 0; i < 5 && i + 1 < trim_edges; i++)
        if (trim_seen[i] === tq && trim_seen[i + 1] === tq) agreed = 1;
      check(agreed, $sformatf("tq took %0d, never sampled at two consecutive edges", tq));
    end
    if (rst_n === 1'b1 && period_0 && trim_edges >= 5) begin
      bit steady;
      steady = 1;
      for (int i = 1; i < 5; i++) if (trim_seen[i] !== trim_seen[0]) steady = 0;
      if (steady)
        check(tq === trim_seen[0], $sformatf("tq=%0d with TRIM steady at %0d", tq, trim_seen[0]));
    end
    tq_last = tq;
  end

  always @(negedge rst_n) tq_last = 9'd256;

  // Monitor: OUT and READY of the model, read in the middle of each clock phase
  // A still OUT may drift by the hold's droop, well under 20 uV a half period. The band at
  // READY is the trim range about 0.600 V (0.889 to 1.143 of it) around any untrimmed
  // output from 0.525 V to 0.675 V.
  localparam real OUT_STILL_V = 20e-6;
  localparam real OUT_LOW_V = 0.45;
  localparam real OUT_HIGH_V = 0.80;
  real  out_last = 0.0;
  logic ready_last = 1'b0;
  int   out_checks = 0;
  int   readies = 0;

  always @(clk) begin
    #(HALF / 2);
    check(ready_pin === ready, $sformatf("READY pin %b against the sequencer's %b", ready_pin, ready));
    if (rst_n !== 1'b1 || pdq === 1'b1) begin
      check(out == 0.0, $sformatf("OUT %.6f V in power-down", out));
    end else if (hold_en !== 1'b1 && pre_en !== 1'b1) begin
      check(out - out_last <= OUT_STILL_V && out_last - out <= OUT_STILL_V,
            $sformatf("OUT moved from %.6f V to %.6f V outside the hold and the precharge", out_last, out));
    end
    if (ready === 1'b1 && ready_last !== 1'b1) begin
      readies++;
      check(out >= OUT_LOW_V && out <= OUT_HIGH_V, $sformatf("OUT %.6f V at READY", out));
    end
    out_last = out;
    ready_last = ready;
    out_checks++;
  end

  // Wait for the next hold to open and return OUT
  task automatic next_out(output real value);
    @(posedge hold_en);
    @(negedge hold_en);
    #(HALF / 2);
    value = out;
  endtask

  int     count;
  logic [8:0] tq_before, code;
  int     n_wake;

  initial begin
    $display("sequencer_tb: reset");
    #5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    @(posedge clk) #1 expect_off("power-down after reset");

    // Wake-up, conversions and rotation
    $display("sequencer_tb: wake-up and three conversions");
    wake(READY_CYCLE + 2 * CONV_PERIODS + 3, "wake");

    // Power-down entry in the middle of a conversion
    $display("sequencer_tb: power-down entry");
    pd = 1'b1;
    @(posedge clk) #1 expect_clearing(((READY_CYCLE + 2 * CONV_PERIODS + 3) % 16), "clearing period");
    @(posedge clk) #1 expect_off("power-down entry");
    repeat (3) @(posedge clk) #1 expect_off("power-down");

    // Second wake-up with rotation frozen in cycles 5 to 20
    $display("sequencer_tb: wake-up with DEM_EN low in cycles 5 to 20");
    @(negedge clk);
    wake(READY_CYCLE + 4, "dem off", 5, 20);
    @(negedge clk) pd = 1'b1;
    repeat (2) @(negedge clk);

    // READY count
    $display("sequencer_tb: cycles to READY");
    cycles_to_ready(count);
    $display("  READY at cycle %0d", count);
    check(count == READY_CYCLE, $sformatf("READY at cycle %0d", count));

    // Exactly 16 samples a conversion, one in each rotation state
    $display("sequencer_tb: samples of one conversion");
    begin
      int samples, states;
      count_samples(samples, states);
      $display("  %0d samples over %0d rotation states", samples, states);
      check(samples == SAMPLES, $sformatf("%0d samples in a conversion", samples));
      check(states == 16, $sformatf("samples cover %0d rotation states", states));
    end

    // Power-down entry at every cycle of the wake-up and of two conversions
    $display("sequencer_tb: power-down entry at every cycle");
    for (int at = 0; at < READY_CYCLE + 2 * CONV_PERIODS; at++) begin
      @(negedge clk) pd = 1'b1;
      repeat (3) @(negedge clk);
      wake(at + 1, $sformatf("entry at %0d", at));
      pd = 1'b1;
      @(posedge clk) #1 expect_clearing((at + 1) % 16, $sformatf("entry at %0d, clearing", at));
      @(posedge clk) #1 expect_off($sformatf("entry at %0d, off", at));
    end
    @(negedge clk);

    // One-period PD pulse: clearing, then a new wake-up from cycle 0
    $display("sequencer_tb: one-period PD pulse while active");
    pd = 1'b0;
    repeat (40) @(negedge clk);
    pd = 1'b1;
    @(posedge clk) #1;
    check(rst_en === 1'b1 && ready === 1'b0 && pdq === 1'b0, "PD pulse: no clearing period");
    @(negedge clk) pd = 1'b0;
    count = -1;
    for (int n = 0; n < 60 && count < 0; n++) begin
      @(posedge clk) #1;
      check(pdq === 1'b0, "PD pulse: pdq rose");
      if (ready === 1'b1) count = n;
    end
    $display("  READY at cycle %0d after the pulse", count);
    check(count == READY_CYCLE, $sformatf("READY at cycle %0d after a PD pulse", count));

    // Rising edges from RST_N release to READY, with PD low throughout
    $display("sequencer_tb: rising edges from RST_N release to READY");
    @(negedge clk) #7 rst_n = 1'b0;
    @(negedge clk) #3 rst_n = 1'b1;
    count = 0;
    while (ready !== 1'b1 && count < 60) begin
      @(posedge clk) #1;
      count++;
    end
    $display("  READY at rising edge %0d after RST_N release", count);
    check(count == READY_CYCLE + 3, $sformatf("READY %0d edges after RST_N release", count));

    // Trim changed at every cycle of a conversion
    $display("sequencer_tb: trim changed at every cycle");
    while (rst_en !== 1'b1) @(posedge clk) #1;
    tq_before = tq;
    code = tq + 9'd100;
    for (int n = 1; n <= 3 * CONV_PERIODS; n++) begin
      @(negedge clk) trim = code;
      code = code + 9'd37;
      @(posedge clk) #1;
      check(tq === tq_before, $sformatf("tq moved to %0d on an unstable trim", tq));
    end

    // One-cycle glitches between steady values
    $display("sequencer_tb: one-cycle trim glitches");
    @(negedge clk) trim = 9'd300;
    for (int n = 1; n <= 3 * CONV_PERIODS; n++) begin
      logic [8:0] tq_last;
      tq_last = tq;
      @(negedge clk) trim = (n % 3 == 0) ? 9'd5 : 9'd300;
      @(posedge clk) #1;
      check(tq !== 9'd5, "tq took a one-cycle glitch");
      if (tq !== tq_last)
        check(rst_en === 1'b1, $sformatf("tq changed to %0d outside period 0", tq));
    end

    // Steady trim taken at the next period 0 only
    $display("sequencer_tb: steady trim");
    @(negedge clk) trim = 9'd123;
    tq_before = tq;
    for (int n = 0; n < 5; n++) begin
      @(posedge clk) #1;
      if (rst_en !== 1'b1)
        check(tq === tq_before, $sformatf("tq changed to %0d outside period 0", tq));
      tq_before = tq;
    end
    while (rst_en !== 1'b1) begin
      @(posedge clk) #1;
      if (rst_en !== 1'b1)
        check(tq === tq_before, $sformatf("tq changed to %0d outside period 0", tq));
    end
    check(tq === 9'd123, $sformatf("tq=%0d after a steady trim of 123", tq));

    // Asynchronous reset while active
    $display("sequencer_tb: asynchronous reset while active");
    @(negedge clk) #7 rst_n = 1'b0;
    #1 expect_off("asynchronous reset");
    check(tq === 9'd256, $sformatf("tq=%0d after reset", tq));
    @(negedge clk) rst_n = 1'b1;

    // RST_N pulses at every cycle of a wake-up and a conversion
    $display("sequencer_tb: RST_N pulse at every cycle");
    @(negedge clk) pd = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    for (int at = 0; at < READY_CYCLE + CONV_PERIODS; at++) begin
      @(negedge clk) pd = 1'b1;
      repeat (2) @(negedge clk);
      wake(at + 1, $sformatf("reset at %0d", at));
      #(HALF / 4) rst_n = 1'b0;
      #(HALF / 4) rst_n = 1'b1;
      count = 0;
      while (ready !== 1'b1 && count < 60) begin
        @(posedge clk) #1;
        count++;
        if (count <= 2) check(pdq === 1'b1 && ready === 1'b0,
                              $sformatf("reset at %0d: active %0d edges after the release", at, count));
      end
      check(count == READY_CYCLE + 3, $sformatf("reset at %0d: READY %0d edges after the release", at, count));
    end

    // One-period PD pulses at every cycle of a wake-up and two conversions
    $display("sequencer_tb: one-period PD pulse at every cycle");
    for (int at = 0; at < READY_CYCLE + 2 * CONV_PERIODS; at++) begin
      @(negedge clk) pd = 1'b1;
      repeat (2) @(negedge clk);
      wake(at + 1, $sformatf("pulse at %0d", at));
      pd = 1'b1;
      @(posedge clk) #1 expect_clearing((at + 1) % 16, $sformatf("pulse at %0d, clearing", at));
      @(negedge clk) pd = 1'b0;
      count = -1;
      for (int n = 0; n < 60 && count < 0; n++) begin
        @(posedge clk) #1;
        check(pdq === 1'b0, $sformatf("pulse at %0d: pdq rose", at));
        if (ready === 1'b1) count = n;
      end
      check(count == READY_CYCLE, $sformatf("pulse at %0d: READY at cycle %0d", at, count));
    end

    // A steady TRIM change at every cycle of a conversion
    $display("sequencer_tb: steady trim change at every cycle of a conversion");
    code = 9'd256;
    @(negedge clk) trim = code;
    for (int at = 0; at < CONV_PERIODS; at++) begin
      while (!(rst_en === 1'b1 && smp_en === 1'b1)) @(posedge clk) #1;
      repeat (at) @(negedge clk);
      @(negedge clk);
      code = (at % 2 == 0) ? 9'd256 + 9'(at * 13 + 1) : 9'd255 - 9'(at * 11);
      trim = code;
      repeat (2 * CONV_PERIODS) @(posedge clk);
      #1 check(tq === code, $sformatf("change at %0d: tq=%0d for a steady %0d", at, tq, code));
    end

    // OUT settled at READY, and rising with the code
    $display("sequencer_tb: OUT at READY against three conversions later");
    begin
      real first, settled, low, mid, high;
      @(negedge clk) trim = 9'd256;
      pd = 1'b1;
      repeat (3) @(negedge clk);
      pd = 1'b0;
      @(posedge ready);
      #(HALF / 2) first = out;
      repeat (3) next_out(settled);
      $display("  OUT %.6f V at READY, %.6f V three conversions later", first, settled);
      check(first - settled <= 0.005 * settled && settled - first <= 0.005 * settled,
            $sformatf("OUT at READY %.6f V, settled %.6f V", first, settled));

      $display("sequencer_tb: OUT at codes 0, 256 and 511");
      @(negedge clk) trim = 9'd0;
      repeat (2) next_out(low);
      @(negedge clk) trim = 9'd511;
      repeat (2) next_out(high);
      @(negedge clk) trim = 9'd256;
      repeat (2) next_out(mid);
      $display("  OUT %.6f V, %.6f V, %.6f V", low, mid, high);
      check(low < mid && mid < high, "OUT does not rise with the code");
    end

    // Power-down at every cycle of a conversion, OUT to VSS
    $display("sequencer_tb: OUT cleared by PD at every cycle of a conversion");
    for (int at = 0; at < CONV_PERIODS; at++) begin
      while (!(rst_en === 1'b1 && smp_en === 1'b1 && ready === 1'b1)) @(posedge clk) #1;
      repeat (at) @(negedge clk);
      @(negedge clk) pd = 1'b1;
      repeat (3) @(posedge clk);
      #(HALF / 2) check(out == 0.0 && ready_pin === 1'b0, $sformatf("PD at %0d: OUT %.6f V", at, out));
      @(negedge clk) pd = 1'b0;
      @(posedge ready);
    end
    $display("  %0d READY rises, %0d OUT samples", readies, out_checks);

    $display("sequencer_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
