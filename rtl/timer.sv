// Paces conversions at 50 kS/s in fast mode and 10 kS/s in fine mode from the 10 MHz clk.
module timer #(
  parameter int FAST_PERIOD = 200,  // clk cycles, each a whole number of prescaler turns
  parameter int FINE_PERIOD = 1000,
  parameter int PRESCALE    = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic fine,   // mode of the conversion that a tick starts
  output logic tick
);

  localparam int PRESCALE_BITS = $clog2(PRESCALE);

  logic [PRESCALE_BITS-1:0] prescale;
  logic                     turn;         // last cycle of a prescaler turn
  logic [6:0]               count;        // prescaler turns
  logic                     period_fine;  // mode of the last conversion started
  logic [6:0]               last;
  logic                     count_enable;
  logic                     count_clk;

  assign turn = prescale == PRESCALE_BITS'(PRESCALE - 1);
  assign last = period_fine ? 7'(FINE_PERIOD / PRESCALE - 1) : 7'(FAST_PERIOD / PRESCALE - 1);
  assign tick = run && count == '0 && prescale == '0;

  // PRESCALER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prescale <= '0;
    else
      prescale <= run ? prescale + 1'b1 : '0;
  end

  // The period that follows a tick is that of the conversion it started, so a mode change on the
  // pin takes effect at the next conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      period_fine <= 1'b0;
    else if (tick)
      period_fine <= fine;
  end

  // TURN COUNTER
  // The counter moves once a prescaler turn, so it sits behind a gate of its own that opens on the
  // last cycle of each turn and while a stopped count is cleared. Seven registers clocked an eighth
  // of the time draw about what one free-running register does.
  assign count_enable = run ? turn : count != '0;

  sg13g2_lgcp_1 count_gate (
    .GCLK (count_clk),
    .CLK  (clk),
    .GATE (count_enable)
  );

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (!run)
      count <= '0;
    else
      count <= count == last ? '0 : count + 7'd1;
  end

endmodule
