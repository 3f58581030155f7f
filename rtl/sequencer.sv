// Runs one conversion of the core and captures its decoded result.
module sequencer #(
  parameter int FAST_TIMEOUT = 16,  // cycles from start to give up on done
  parameter int FINE_TIMEOUT = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gated_clk,          // open whenever convert or busy is high

  input  logic        convert,            // request, taken when idle
  input  logic        mode_request,
  input  logic        ref_request,
  output logic        busy,
  output logic        captured,           // one cycle, with every new raw_code
  output logic [16:0] raw_code,
  output logic        error,              // decode error or time-out, valid with captured
  output logic        timeout,

  output logic        arm,
  output logic        start,
  output logic        mode,
  output logic        ref_conversion,     // core port ref
  input  logic        done,
  input  logic [8:0]  count_a,
  input  logic [8:0]  count_b,
  input  logic [31:0] phase
);

  typedef enum logic [2:0] {
    IDLE,
    ARMED,
    WAIT,
    DISARM,
    RELEASE
  } state_t;

  state_t      state;
  logic [1:0]  done_sync;
  logic [5:0]  cycles;
  logic        expired;
  logic        finished;
  logic [16:0] decoded_code;
  logic        decoded_error;

  // DONE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done_sync <= '0;
    else
      done_sync <= {done_sync[0], done};
  end

  // STATE AND CORE CONTROL
  assign expired  = cycles == 6'(mode ? FINE_TIMEOUT - 1 : FAST_TIMEOUT - 1);
  assign finished = state == WAIT && (done_sync[1] || expired);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      arm   <= 1'b0;
      start <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (convert) begin
            state <= ARMED;
            arm   <= 1'b1;
          end

        ARMED: begin
          state <= WAIT;
          start <= 1'b1;
        end

        WAIT:
          if (finished)
            state <= DISARM;

        // Arm falls one edge after the capture, so the capture never races the reset that arm sends
        // through the core, and a cycle ahead of start, because start falling while stop is still
        // high makes a second pulse in the XOR pulse former.
        DISARM: begin
          state <= RELEASE;
          arm   <= 1'b0;
        end

        RELEASE: begin
          state <= IDLE;
          start <= 1'b0;
        end

        default: begin
          state <= IDLE;
          arm   <= 1'b0;
          start <= 1'b0;
        end
      endcase
    end
  end

  // CONVERSION SETTINGS AND TIME-OUT COUNT
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= 1'b0;
      ref_conversion <= 1'b0;
      cycles         <= '0;
    end else if (state == IDLE && convert) begin
      mode           <= mode_request;
      ref_conversion <= ref_request;
    end else if (state == ARMED) begin
      cycles <= '0;
    end else if (state == WAIT && !finished) begin
      cycles <= cycles + 6'd1;
    end
  end

  assign busy = state != IDLE;

  // DECODE
  // The core outputs are asynchronous to clk, but they are static from done rising until arm falls,
  // so the decoder works on them directly once the synchronised done is seen.
  decoder result_decoder (
    .phase    (phase),
    .count_a  (count_a),
    .count_b  (count_b),
    .raw_code (decoded_code),
    .error    (decoded_error)
  );

  // CAPTURE
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      captured <= 1'b0;
      raw_code <= '0;
      error    <= 1'b0;
      timeout  <= 1'b0;
    end else begin
      captured <= finished;
      if (finished) begin
        raw_code <= done_sync[1] ? decoded_code : 17'd0;
        error    <= !done_sync[1] || decoded_error;
        timeout  <= !done_sync[1];
      end
    end
  end

endmodule
