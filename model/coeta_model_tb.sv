// Coeta model records

`timescale 1ns / 1ps

module coeta_model_tb;

  localparam real PERIOD = 30517.578;

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, dem_en = 1'b1;
  logic [8:0] trim = 9'd256;
  real        temp_c = 27.0;
  real        out;
  logic       ready;

  coeta_model model (.clk, .rst_n, .pd, .dem_en, .trim, .temp_c, .out, .ready);

  always #(PERIOD / 2) clk = !clk;

  // Wait for the end of the next hold, then a quarter period
  task automatic next_result();
    @(posedge model.sequencer.hold_en);
    @(negedge model.sequencer.hold_en);
    #(PERIOD / 4);
  endtask

  task automatic report_terms();
    $display("out_v = %.9f", out);
    $display("g = %.9f", model.g);
    $display("ci_units = %.3f", model.ci);
    $display("term_core_v = %.9f", model.term_core);
    $display("term_kick_v = %.9f", model.term_kick);
    $display("term_offset_v = %.9f", model.term_offset);
    $display("term_vcm_v = %.9f", model.term_vcm);
    $display("term_injection_v = %.9f", model.term_injection);
    $display("term_gain_v = %.9f", model.otaout - (model.term_core + model.term_kick + model.term_offset
                                                   + model.term_vcm + model.term_injection));
  endtask

  // Release reset and power-down, synchronous to the falling edge
  task automatic wake();
    @(negedge clk);
    rst_n = 1'b1;
    pd = 1'b0;
  endtask

  // Settled output at one temperature and code
  task automatic conversion(input int conversions);
    wake();
    @(posedge ready);
    $display("ready_out_v = %.9f", out);
    for (int n = 1; n < conversions; n++) next_result();
    report_terms();
  endtask

  // Every code, each from its own settled conversion
  task automatic transfer();
    wake();
    @(posedge ready);
    for (int code = 0; code < 512; code++) begin
      trim = 9'(code);
      do next_result(); while (model.sequencer.tq != 9'(code));
      next_result();
      $display("code %0d %.9f", code, out);
    end
  endtask

  // Output over temperature at one code
  task automatic temperature(input real low, input real high, input real step);
    wake();
    @(posedge ready);
    for (real t = low; t <= high + 1e-9; t += step) begin
      temp_c = t;
      next_result();
      $display("temp %.3f %.9f", t, out);
    end
  endtask

  // Power-down and wake cycles
  // Each cycle holds PD for 2 to 8 periods, enters it at a varying point of a conversion and
  // counts rising edges after the one that samples PD low up to the one that raises READY.
  task automatic cycles(input int count, input int expected, input real band);
    real settled;
    int  edges, late, outside, wait_periods;
    wake();
    @(posedge ready);
    next_result();
    settled = out;
    late = 0;
    outside = 0;
    for (int n = 0; n < count; n++) begin
      wait_periods = n % 23;
      repeat (wait_periods) @(negedge clk);
      pd = 1'b1;
      repeat (2 + n % 7) @(negedge clk);
      if (model.sequencer.pdq && out != 0.0) begin
        $display("cycle %0d: OUT %.6f V in power-down", n, out);
        outside++;
      end
      pd = 1'b0;
      edges = -1;
      do begin
        @(posedge clk);
        edges++;
        #1;
      end while (!ready && edges < 2 * expected);
      #(PERIOD / 8);
      if (edges != expected) begin
        $display("cycle %0d: READY after %0d edges, expected %0d", n, edges, expected);
        late++;
      end
      if (out < settled * (1.0 - band) || out > settled * (1.0 + band)) begin
        $display("cycle %0d: OUT %.6f V at READY, settled %.6f V", n, out, settled);
        outside++;
      end
    end
    $display("cycles = %0d", count);
    $display("ready_errors = %0d", late);
    $display("band_errors = %0d", outside);
    $display("settled_v = %.9f", settled);
  endtask

  initial begin
    string mode;
    int code, conversions, count, expected;
    real band, low, high, step;
    if (!$value$plusargs("mode=%s", mode)) mode = "conversion";
    if ($value$plusargs("temp_c=%f", temp_c)) ;
    if ($value$plusargs("trim=%d", code)) trim = 9'(code);
    if (!$value$plusargs("dem_en=%d", code)) code = 1;
    dem_en = code[0];
    #(PERIOD * 1.3);
    $display("model: mode %s at %.2f C, code %0d", mode, temp_c, trim);
    if (mode == "conversion") begin
      if (!$value$plusargs("conversions=%d", conversions)) conversions = 3;
      conversion(conversions);
    end else if (mode == "transfer") begin
      transfer();
    end else if (mode == "temperature") begin
      if (!$value$plusargs("low=%f", low)) low = 0.0;
      if (!$value$plusargs("high=%f", high)) high = 70.0;
      if (!$value$plusargs("step=%f", step)) step = 1.0;
      temperature(low, high, step);
    end else if (mode == "cycles") begin
      if (!$value$plusargs("count=%d", count)) count = 1000;
      if (!$value$plusargs("expected=%d", expected)) expected = 33;
      if (!$value$plusargs("band=%f", band)) band = 0.005;
      cycles(count, expected, band);
    end else begin
      $fatal(1, "model: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
