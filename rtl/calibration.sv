// One-point calibration at 25 C and the mapping of raw codes to readings in 0.1 C.
module calibration (
  input  logic        clk,              // gated
  input  logic        rst_n,

  input  logic [16:0] raw_code,
  input  logic        conversion_mode,  // mode of the conversion that gave raw_code
  input  logic        store_fast,       // raw_code is code25 of fast mode
  input  logic        store_reference,  // raw_code is the reference code
  input  logic        store_fine,       // raw_code is code25 of fine mode
  input  logic        divide,           // form the four gains, held until locked
  input  logic        write_temp,

  output logic [12:0] temp_out,
  output logic        locked
);

  `include "calibration_constants.svh"

  localparam int GAIN_BITS = 20;
  localparam logic [GAIN_BITS-1:0] GAIN_MAX = '1;
  localparam logic [1:0] SS = 2'd0, TT = 2'd1, FF = 2'd2;

  logic [1:0][16:0]          code25;
  logic [1:0]                process_class;
  logic [3:0][GAIN_BITS-1:0] gain;  // index {mode, segment}

  // CODE25 AND CLASS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code25        <= '0;
      process_class <= TT;
    end else begin
      if (store_fast)
        code25[0] <= raw_code;
      if (store_fine)
        code25[1] <= raw_code;
      if (store_reference)
        process_class <= raw_code > FF_ABOVE ? FF : raw_code < SS_BELOW ? SS : TT;
    end
  end

  // SLOPE OF THE GAIN BEING FORMED
  logic [1:0]  gain_index;
  logic [15:0] slope;

  always_comb begin
    case ({process_class, gain_index})
      {SS, 2'd0}: slope = SLOPE_SS_FAST_BELOW;
      {SS, 2'd1}: slope = SLOPE_SS_FAST_ABOVE;
      {SS, 2'd2}: slope = SLOPE_SS_FINE_BELOW;
      {SS, 2'd3}: slope = SLOPE_SS_FINE_ABOVE;
      {FF, 2'd0}: slope = SLOPE_FF_FAST_BELOW;
      {FF, 2'd1}: slope = SLOPE_FF_FAST_ABOVE;
      {FF, 2'd2}: slope = SLOPE_FF_FINE_BELOW;
      {FF, 2'd3}: slope = SLOPE_FF_FINE_ABOVE;
      {TT, 2'd0}: slope = SLOPE_TT_FAST_BELOW;
      {TT, 2'd1}: slope = SLOPE_TT_FAST_ABOVE;
      {TT, 2'd2}: slope = SLOPE_TT_FINE_BELOW;
      default:    slope = SLOPE_TT_FINE_ABOVE;
    endcase
  end

  // GAIN DIVIDER
  // Restoring division of slope * 2^16 + code25 / 2 by code25, one quotient bit a cycle. The quotient
  // bits shift into quotient from the right as the dividend bits leave it on the left.
  logic [16:0]          divisor;
  logic [31:0]          dividend;
  logic                 overflow;
  logic [17:0]          remainder;
  logic [GAIN_BITS-1:0] quotient;
  logic [4:0]           step;
  logic                 saturate;
  logic [17:0]          trial;
  logic                 fits;
  logic [GAIN_BITS-1:0] quotient_next;
  logic                 dividing;

  assign divisor  = code25[gain_index[1]];
  assign dividend = {slope, 16'd0} + 32'(divisor >> 1);
  assign overflow = 17'(dividend[31:GAIN_BITS]) >= divisor;  // also catches code25 = 0

  assign trial         = {remainder[16:0], quotient[GAIN_BITS-1]};
  assign fits          = trial >= {1'b0, divisor};
  assign quotient_next = {quotient[GAIN_BITS-2:0], fits};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain       <= '0;
      gain_index <= '0;
      dividing   <= 1'b0;
      saturate   <= 1'b0;
      remainder  <= '0;
      quotient   <= '0;
      step       <= '0;
      locked     <= 1'b0;
    end else if (divide && !locked) begin
      if (!dividing) begin
        dividing  <= 1'b1;
        saturate  <= overflow;
        remainder <= 18'(dividend[31:GAIN_BITS]);
        quotient  <= dividend[GAIN_BITS-1:0];
        step      <= '0;
      end else begin
        remainder <= fits ? trial - {1'b0, divisor} : trial;
        quotient  <= quotient_next;
        step      <= step + 5'd1;
        if (step == 5'(GAIN_BITS - 1)) begin
          gain[gain_index] <= saturate ? GAIN_MAX : quotient_next;
          gain_index       <= gain_index + 2'd1;
          dividing         <= 1'b0;
          if (gain_index == 2'd3)
            locked <= 1'b1;
        end
      end
    end
  end

  // READING
  logic [16:0]          reference_code;
  logic                 above;
  logic [GAIN_BITS-1:0] selected_gain;
  logic signed [17:0]   difference;
  logic signed [38:0]   product;
  logic signed [38:0]   reading;
  logic [12:0]          clamped;

  assign reference_code = code25[conversion_mode];
  assign above          = raw_code >= reference_code;
  assign selected_gain  = gain[{conversion_mode, above}];

  // Every operand is signed and the shift is arithmetic, so readings below code25 round and clamp
  // like those above it.
  assign difference = $signed({1'b0, raw_code}) - $signed({1'b0, reference_code});
  assign product    = difference * $signed({1'b0, selected_gain});
  assign reading    = ((product + 39'sd32768) >>> 16) + 39'sd250;
  assign clamped    = reading < -39'sd4096 ? 13'h1000 : reading > 39'sd4095 ? 13'h0fff : reading[12:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      temp_out <= '0;
    else if (write_temp)
      temp_out <= clamped;
  end

endmodule
