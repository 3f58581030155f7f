// Combinational decode of the frozen TDC state and coarse counts into one raw code.
module decoder #(
  parameter int EDGE_A = 1,      // flip count, mod 64, of counter A's clocking edge
  parameter int EDGE_B = 17,     // flip count, mod 64, of counter B's clocking edge
  parameter int WINDOW_LOW = 9,  // counter A is used for p in LOW..HIGH and LOW+32..HIGH+32
  parameter int WINDOW_HIGH = 24
) (
  input  logic [31:0] phase,
  input  logic [10:0] count_a,
  input  logic [10:0] count_b,
  output logic [16:0] raw_code,
  output logic        error
);

  localparam logic [10:0] FULL_SCALE = 11'h7ff;
  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;  // cells whose latched rail is inverted

  logic [31:0] cells;
  logic [31:0] ones;
  logic [32:0] ones_plus;
  logic [5:0]  count;
  logic [5:0]  position;
  logic        bubble;
  logic        use_a;
  logic [10:0] chosen;
  logic [5:0]  edge_position;
  logic        behind;
  logic [11:0] coarse;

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

  // COUNTER CHOICE
  assign use_a = (position >= 6'(WINDOW_LOW) && position <= 6'(WINDOW_HIGH)) ||
                 (position >= 6'(WINDOW_LOW + 32) && position <= 6'(WINDOW_HIGH + 32));

  assign chosen        = use_a ? count_a : count_b;
  assign edge_position = use_a ? 6'(EDGE_A) : 6'(EDGE_B);
  assign behind        = position >= edge_position;
  assign coarse        = {1'b0, chosen} - {11'd0, behind};

  // RESULT
  assign error    = bubble || count_a == FULL_SCALE || count_b == FULL_SCALE || coarse[11];
  assign raw_code = error ? 17'd0 : {coarse[10:0], position};

endmodule
