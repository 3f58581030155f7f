// Combinational decode of the frozen TDC state and coarse counts into one raw code.
module decoder #(
  parameter int EDGE_A = 1,      // flip count, mod 64, of counter A's clocking edge
  parameter int EDGE_B = 17,     // flip count, mod 64, of counter B's clocking edge
  parameter int WINDOW_LOW = 9,  // counter A is used for p in LOW..HIGH and LOW+32..HIGH+32
  parameter int WINDOW_HIGH = 24,
  parameter int GUARD = 2        // least distance, in codes, of both counters from their edges for the check
) (
  input  logic [31:0] phase,
  input  logic [8:0]  count_a,
  input  logic [8:0]  count_b,
  output logic [16:0] raw_code,
  output logic        error
);

  localparam logic [8:0]  FULL_SCALE = 9'h1ff;
  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;  // cells whose latched rail is inverted

  logic [31:0] cells;
  logic [31:0] ones;
  logic [32:0] ones_plus;
  logic [5:0]  count;
  logic [5:0]  position;
  logic        bubble;
  logic        use_a;
  logic [9:0]  coarse_a;
  logic [9:0]  coarse_b;
  logic [9:0]  coarse;
  logic        settled_a;
  logic        settled_b;
  logic        disagree;

  // UNDO THE RAIL INVERSION
  assign cells = phase ^ ODD_CELLS;

  // EDGE POSITION
  always_comb begin
    count = '0;
    for (int i = 0; i < 32; i++)
      count = count + 6'(cells[i]);
  end

  assign position = cells[0] ? count : 6'd0 - count;

  // A valid word is a run of ones from bit 0 or a run of zeros from bit 0.
  assign ones      = cells[0] ? cells : ~cells;
  assign ones_plus = {1'b0, ones} + 33'd1;
  assign bubble    = |({1'b0, ones} & ones_plus);

  // EDGE CORRECTION
  // Each counter has counted the lap that its own clock edge has already passed.
  assign coarse_a = {1'b0, count_a} - 10'(position >= 6'(EDGE_A));
  assign coarse_b = {1'b0, count_b} - 10'(position >= 6'(EDGE_B));

  // COUNTER CHOICE
  assign use_a  = (position >= 6'(WINDOW_LOW) && position <= 6'(WINDOW_HIGH)) ||
                  (position >= 6'(WINDOW_LOW + 32) && position <= 6'(WINDOW_HIGH + 32));
  assign coarse = use_a ? coarse_a : coarse_b;

  // COUNTER CHECK
  // A counter one code from its own edge may hold either count, so the two are compared only
  // where both lie at least GUARD codes from their edges.
  assign settled_a = 6'(position - 6'(EDGE_A) + 6'(GUARD - 1)) > 6'(2 * GUARD - 2);
  assign settled_b = 6'(position - 6'(EDGE_B) + 6'(GUARD - 1)) > 6'(2 * GUARD - 2);
  assign disagree  = settled_a && settled_b && coarse_a != coarse_b;

  // RESULT
  assign error    = bubble || count_a == FULL_SCALE || count_b == FULL_SCALE || coarse[9] || disagree;
  // raw_code keeps the 17 bits that the calibration takes, with the coarse count zero-extended.
  assign raw_code = error ? 17'd0 : {2'b00, coarse[8:0], position};

endmodule
