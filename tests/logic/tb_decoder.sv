`timescale 1ns/1ps

module tb_decoder;

  localparam int TOP_VALID = 64 * 510;
  localparam int LAST_UNWRAPPED = 64 * 511;  // counter A wraps to zero one flip later
  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;

  logic [31:0] phase;
  logic [8:0]  count_a, count_b;
  logic [16:0] raw_code;
  logic        error;
  int          passed = 0;
  int          failed = 0;

  decoder dut (.phase, .count_a, .count_b, .raw_code, .error);

  // CORE STATE AFTER A NUMBER OF FLIPS
  function automatic int rising_edges(int flips, int edge_flip);
    return flips < edge_flip ? 0 : (flips - edge_flip) / 64 + 1;
  endfunction

  task automatic load(input int flips);
    int p;
    logic [31:0] cells;
    p = flips % 64;
    if (p <= 32)
      cells = 32'((64'd1 << p) - 1);
    else
      cells = ~32'((64'd1 << (p - 32)) - 1);
    phase   = cells ^ ODD_CELLS;
    count_a = 9'(rising_edges(flips, 1));
    count_b = 9'(rising_edges(flips, 17));
    #1;
  endtask

  task automatic expect_code(input int flips);
    if (!error && raw_code == 17'(flips)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL flips %0d: raw_code %0d error %b", flips, raw_code, error);
    end
  endtask

  task automatic expect_error(input string what);
    if (error && raw_code == 17'd0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: raw_code %0d error %b", what, raw_code, error);
    end
  endtask

  initial begin
    // KNOWN ANSWERS
    for (int flips = 0; flips <= 4000; flips++) begin
      load(flips);
      expect_code(flips);
    end
    for (int flips = TOP_VALID - 70; flips <= TOP_VALID; flips++) begin
      load(flips);
      expect_code(flips);
    end
    for (int flips = TOP_VALID + 1; flips <= LAST_UNWRAPPED; flips++) begin
      load(flips);
      expect_error($sformatf("past full scale, flips %0d", flips));
    end

    // BUBBLES
    for (int p = 0; p < 64; p++) begin
      load(640 + p);
      phase[(p + 6) % 32] = ~phase[(p + 6) % 32];
      #1;
      expect_error($sformatf("bubble at p %0d", p));
    end

    // FULL SCALE
    load(1000);
    count_a = 9'h1ff;
    #1;
    expect_error("count_a full scale");
    load(1000);
    count_b = 9'h1ff;
    #1;
    expect_error("count_b full scale");

    // NEGATIVE COARSE
    load(12);
    count_a = 0;
    #1;
    expect_error("count_a short");
    load(30);
    count_b = 0;
    #1;
    expect_error("count_b short");

    // SLIPPED COUNTERS
    // Away from both counters' edges a slip of either one is an error. At p = 0 to 2 only B is
    // trusted and at p = 16 to 18 only A, so there a slip of the chosen counter reads 64 codes off.
    for (int p = 0; p < 64; p++) begin
      for (int offset = -1; offset <= 1; offset += 2) begin
        for (int slipped = 0; slipped < 2; slipped++) begin
          load(640 + p);
          if (slipped == 0)
            count_a = 9'(int'(count_a) + offset);
          else
            count_b = 9'(int'(count_b) + offset);
          #1;
          if (!(p <= 2 || (p >= 16 && p <= 18)))
            expect_error($sformatf("counter %s slipped by %0d at p %0d", slipped ? "B" : "A", offset, p));
          else if ((slipped == 0) == (p >= 16))
            expect_code(640 + p + 64 * offset);
          else
            expect_code(640 + p);
        end
      end
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

endmodule
