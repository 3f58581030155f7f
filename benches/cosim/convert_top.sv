`timescale 1ns/1ps

// Compile with -DCONVERT_FINE for a fine conversion or -DCONVERT_REF for a reference one.
`ifdef CONVERT_FINE
  `define CONVERT_MODE 1'b1
`else
  `define CONVERT_MODE 1'b0
`endif
`ifdef CONVERT_REF
  `define CONVERT_REF_SELECT 1'b1
`else
  `define CONVERT_REF_SELECT 1'b0
`endif

// The Icarus shim of d_cosim passes at most 32 bits through one port, so the
// inputs are split in two. The node list still runs rst_n, clk, done, count_a,
// count_b, phase, because ports are taken in order and each from its MSB.
module convert_top (
  input  wire [20:0] control_in,  // rst_n, clk, done, count_a, count_b from the MSB
  input  wire [31:0] phase,
  output wire [22:0] core_out     // arm, start, mode, ref, converted, error, raw_code from the MSB
);

  // CLOCK LEVEL
  // An adc bridge gives x while its input is between the thresholds, and 0 to x counts as a clk edge,
  // so clk keeps its last known level.
  reg clk = 1'b0;

  always @(control_in[19])
    if (control_in[19] === 1'b0 || control_in[19] === 1'b1)
      clk = control_in[19];

  // The bench releases rst_n before the first clk edge, so arm rises on that edge.
  wire        rst_n   = control_in[20] === 1'b1;
  wire        done    = control_in[18];
  wire [8:0]  count_a = control_in[17:9];
  wire [8:0]  count_b = control_in[8:0];

  wire        arm, start, mode, ref_conversion;
  wire        busy, captured, error, timeout;
  wire [16:0] raw_code;

  // ONE REQUEST
  reg requested = 1'b0;
  reg converted = 1'b0;
  reg failed    = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      requested <= 1'b0;
      converted <= 1'b0;
      failed    <= 1'b0;
    end else begin
      requested <= 1'b1;
      if (captured && !error)
        converted <= 1'b1;
      if (captured && error)
        failed <= 1'b1;
    end
  end

  sequencer sequence_control (
    .clk, .rst_n,
    .gated_clk   (clk),
    .convert     (rst_n && !requested),
    .mode_request(`CONVERT_MODE),
    .ref_request (`CONVERT_REF_SELECT),
    .busy, .captured, .raw_code, .error, .timeout,
    .arm, .start, .mode, .ref_conversion,
    .done, .count_a, .count_b, .phase
  );

  // The flags rise with the capture itself, so a deck can stop there.
  assign core_out = rst_n ? {arm, start, mode, ref_conversion, converted || (captured && !error),
                             failed || (captured && error), raw_code} : 23'd0;

endmodule
