// Paces conversions at 50 kS/s in fast mode and 10 kS/s in fine mode from the 10 MHz clk.
module timer #(
  parameter int FAST_PERIOD = 200,  // clk cycles
  parameter int FINE_PERIOD = 1000
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic fine,   // mode of the conversion that a tick starts
  output logic tick
);

  logic [9:0] count;
  logic       period_fine;  // mode of the last conversion started
  logic [9:0] last;

  assign last = period_fine ? 10'(FINE_PERIOD - 1) : 10'(FAST_PERIOD - 1);
  assign tick = run && count == '0;

  // The period that follows a tick is that of the conversion it started, so a mode change on the
  // pin takes effect at the next conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= '0;
      period_fine <= 1'b0;
    end else if (!run) begin
      count <= '0;
    end else if (tick) begin
      count       <= 10'd1;
      period_fine <= fine;
    end else begin
      count <= count == last ? '0 : count + 10'd1;
    end
  end

endmodule
