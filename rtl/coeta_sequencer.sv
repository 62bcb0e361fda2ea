// Coeta sequencer

`timescale 1ns / 1ps

module coeta_sequencer #(
    parameter int SU_FIRST     = 1,
    parameter int SU_LAST      = 2,
    parameter int PRE_FIRST    = 2,
    parameter int PRE_LAST     = 14,
    parameter int CONV_FIRST   = 15,
    parameter int SAMPLES      = 16,
    parameter int CONV_PERIODS = SAMPLES + 2,
    parameter int READY_CYCLE  = CONV_FIRST + CONV_PERIODS,
    parameter int READY_LIMIT  = 48,
    parameter logic [8:0] TRIM_RESET = 9'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        dem_en,
    input  logic [8:0]  trim,
    output logic [15:0] ra,
    output logic [15:0] rb,
    output logic [15:0] rc,
    output logic [8:0]  tq,
    output logic        smp_en,
    output logic        rst_en,
    output logic        vcmz_en,
    output logic        hold_en,
    output logic        pre_en,
    output logic        su,
    output logic        pdq,
    output logic        ready
);

  localparam int LAST_PERIOD = CONV_PERIODS - 1;
  localparam int CW = $clog2(READY_CYCLE + 1);
  localparam int PW = $clog2(CONV_PERIODS);

  // Check the counts at elaboration
  if (READY_CYCLE > READY_LIMIT) begin : g_ready_too_late
    $error("READY_CYCLE %0d exceeds %0d", READY_CYCLE, READY_LIMIT);
  end
  if (CONV_FIRST + CONV_PERIODS != READY_CYCLE) begin : g_ready_misaligned
    $error("READY_CYCLE must end the first conversion");
  end
  if (CONV_PERIODS != SAMPLES + 2) begin : g_conversion_length
    $error("a conversion is SAMPLES periods, one REF step period and one hold period");
  end

  // Reset synchroniser
  logic [1:0] rst_sync;
  logic       arst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign arst_n = rst_sync[1];

  // Trim synchroniser and agreement filter
  logic [8:0] trim_s1, trim_s2, trim_s3, trim_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      trim_s1 <= TRIM_RESET;
      trim_s2 <= TRIM_RESET;
      trim_s3 <= TRIM_RESET;
      trim_ok <= TRIM_RESET;
    end else begin
      trim_s1 <= trim;
      trim_s2 <= trim_s1;
      trim_s3 <= trim_s2;
      if (trim_s2 == trim_s3) trim_ok <= trim_s2;
    end
  end

  // Wake-up, conversion and rotation counters
  // PD taken while active starts one clearing period, in which Ci is reset with the OTA
  // still powered; pdq follows at the next edge. Cutting the OTA with charge on Ci would
  // pull the summing node below VSS.
  logic [CW-1:0] cycle, cycle_next;
  logic [PW-1:0] period, period_next;
  logic [3:0]    state, state_next;
  logic          converting, converting_next;
  logic          clearing, idle, entering;

  assign idle     = pdq || clearing;
  assign entering = pd && !idle;

  always_comb begin
    if (idle) cycle_next = '0;
    else if (cycle == CW'(READY_CYCLE)) cycle_next = cycle;
    else cycle_next = cycle + 1'b1;

    converting_next = !idle && (converting || cycle_next == CW'(CONV_FIRST));

    if (!converting || idle) period_next = '0;
    else if (period == PW'(LAST_PERIOD)) period_next = '0;
    else period_next = period + 1'b1;

    if (idle || !dem_en) state_next = '0;
    else state_next = state + 1'b1;
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      pdq        <= 1'b1;
      clearing   <= 1'b0;
      cycle      <= '0;
      period     <= '0;
      state      <= '0;
      converting <= 1'b0;
    end else if (entering) begin
      pdq        <= 1'b0;
      clearing   <= 1'b1;
      cycle      <= '0;
      period     <= '0;
      state      <= state_next;
      converting <= 1'b0;
    end else if (pd) begin
      pdq        <= 1'b1;
      clearing   <= 1'b0;
      cycle      <= '0;
      period     <= '0;
      state      <= '0;
      converting <= 1'b0;
    end else begin
      pdq        <= 1'b0;
      clearing   <= 1'b0;
      cycle      <= cycle_next;
      period     <= period_next;
      state      <= state_next;
      converting <= converting_next;
    end
  end

  // Rotation decode of the next state
  // Active high, since swdrv's one inverter a line gives the active-low SA_N, SB_N and SC_N
  logic [15:0] ra_next, rb_next, rc_next;

  for (genvar u = 0; u < 16; u++) begin : g_rotation
    wire [3:0] offset = 4'(u) - state_next;
    assign ra_next[u] = offset == 4'd0;
    assign rb_next[u] = offset >= 4'd1 && offset <= 4'd10;
    assign rc_next[u] = offset >= 4'd11;
  end

  // Registered outputs
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      ra      <= '0;
      rb      <= '0;
      rc      <= '0;
      tq      <= TRIM_RESET;
      smp_en  <= 1'b0;
      rst_en  <= 1'b0;
      vcmz_en <= 1'b0;
      hold_en <= 1'b0;
      pre_en  <= 1'b0;
      su      <= 1'b0;
      ready   <= 1'b0;
    end else if (entering) begin
      // Clearing period: the core keeps rotating, Ci is reset
      ra      <= ra_next;
      rb      <= rb_next;
      rc      <= rc_next;
      smp_en  <= 1'b0;
      rst_en  <= 1'b1;
      vcmz_en <= 1'b0;
      hold_en <= 1'b0;
      pre_en  <= 1'b0;
      su      <= 1'b0;
      ready   <= 1'b0;
    end else if (pd) begin
      ra      <= '0;
      rb      <= '0;
      rc      <= '0;
      smp_en  <= 1'b0;
      rst_en  <= 1'b0;
      vcmz_en <= 1'b0;
      hold_en <= 1'b0;
      pre_en  <= 1'b0;
      su      <= 1'b0;
      ready   <= 1'b0;
    end else begin
      ra      <= ra_next;
      rb      <= rb_next;
      rc      <= rc_next;
      smp_en  <= converting_next && period_next < PW'(SAMPLES);
      // Ci reset also spans the wake-up up to the last precharge cycle, since the OTA
      // leaves power-down saturated and needs more than one reset phase to settle
      rst_en  <= (converting_next && period_next == '0) || cycle_next <= CW'(PRE_LAST);
      // REF sits at VSS for the last two periods, so the OTA settles for a period and a
      // half before the hold closes in the low half of the last one
      vcmz_en <= converting_next && period_next >= PW'(SAMPLES);
      hold_en <= converting_next && period_next == PW'(LAST_PERIOD);
      pre_en  <= cycle_next >= CW'(PRE_FIRST) && cycle_next <= CW'(PRE_LAST);
      su      <= cycle_next >= CW'(SU_FIRST) && cycle_next <= CW'(SU_LAST);
      ready   <= cycle_next == CW'(READY_CYCLE);
      if (converting_next && period_next == '0) tq <= trim_ok;
    end
  end

endmodule
