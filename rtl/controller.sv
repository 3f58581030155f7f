// Readout controller of the core: calibration after reset, then paced conversions into 0.1 C readings.
module controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        mode,             // 0 fast, 1 fine; taken at the next conversion

  output logic [12:0] temp_out,         // two's complement, 0.1 C
  output logic        locked,
  output logic        valid,            // one cycle with each new temp_out
  output logic        error,            // sticky until the next good conversion
  output logic [16:0] raw_code,

  output logic        arm,
  output logic        start,
  output logic        core_mode,
  output logic        ref_conversion,   // core port ref
  input  logic        done,
  input  logic [8:0]  count_a,
  input  logic [8:0]  count_b,
  input  logic [31:0] phase
);

  typedef enum logic [2:0] {
    CAL_FAST,
    CAL_REFERENCE,
    CAL_FINE,
    DIVIDE,
    RUN
  } state_t;

  state_t state;
  logic   convert;
  logic   busy;
  logic   captured;
  logic   conversion_error;
  logic   timeout;
  logic   good;
  logic   tick;
  logic   write_temp;
  logic   gate_enable;
  logic   gated_clk;

  // CONVERSION REQUESTS
  assign convert = state == RUN ? tick : (state != DIVIDE && !busy);

  timer pace (
    .clk, .rst_n,
    .run  (state == RUN && enable),
    .fine (mode),
    .tick
  );

  sequencer sequence_control (
    .clk, .rst_n,
    .gated_clk,
    .convert,
    .mode_request (state == CAL_FINE || (state == RUN && mode)),
    .ref_request  (state == CAL_REFERENCE),
    .busy, .captured, .raw_code,
    .error        (conversion_error),
    .timeout,
    .arm, .start,
    .mode         (core_mode),
    .ref_conversion,
    .done, .count_a, .count_b, .phase
  );

  // CALIBRATION STEPS
  // A calibration conversion that fails is repeated, because no reading can be made without it.
  assign good = captured && !conversion_error;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= CAL_FAST;
    end else begin
      case (state)
        CAL_FAST:      if (good) state <= CAL_REFERENCE;
        CAL_REFERENCE: if (good) state <= CAL_FINE;
        CAL_FINE:      if (good) state <= DIVIDE;
        DIVIDE:        if (locked) state <= RUN;
        RUN:           state <= RUN;
        default:       state <= CAL_FAST;
      endcase
    end
  end

  // CLOCK GATE
  // The gate opens on the edge that raises arm, because convert is in its enable. It stays open while
  // the sequencer is busy, which covers the edge that writes the reading, and while the divider runs.
  // Only the timer, the two states, arm, start, the done synchroniser and valid run on the free clk.
  assign gate_enable = convert || busy || (state == DIVIDE && !locked);

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (gate_enable)
  );

  // READINGS
  assign write_temp = good && state == RUN;

  calibration calibrate (
    .clk             (gated_clk),
    .rst_n,
    .raw_code,
    .conversion_mode (core_mode),
    .store_fast      (good && state == CAL_FAST),
    .store_reference (good && state == CAL_REFERENCE),
    .store_fine      (good && state == CAL_FINE),
    .divide          (state == DIVIDE),
    .write_temp,
    .temp_out,
    .locked
  );

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      error <= 1'b0;
    else if (captured)
      error <= conversion_error;
  end

  // Valid runs on the free clk, since the gate may close on the cycle after the write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= write_temp;
  end

endmodule
