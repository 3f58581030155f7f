`timescale 1ns/1ps

module tb_sequencer;

  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        convert = 1'b0;
  logic        mode_request = 1'b0;
  logic        ref_request = 1'b0;
  logic        busy, captured, error, timeout;
  logic [16:0] raw_code;
  logic        arm, start, mode, ref_conversion;
  logic        done = 1'b0;
  logic [8:0]  count_a = '0;
  logic [8:0]  count_b = '0;
  logic [31:0] phase = ODD_CELLS;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  sequencer dut (
    .clk, .rst_n, .gated_clk (clk), .convert, .mode_request, .ref_request, .busy, .captured,
    .raw_code, .error, .timeout, .arm, .start, .mode, .ref_conversion,
    .done, .count_a, .count_b, .phase
  );

  always #50 clk = ~clk;

  // CYCLE RECORD
  // Outputs are sampled at the falling edge, so an event is tagged with the
  // number of the rising edge that caused it.
  int cycle = 0;
  logic previous_arm = 1'b0;
  logic previous_start = 1'b0;
  int arm_rise, arm_fall, start_rise, start_fall, capture_cycle, captures;
  logic mode_at_arm, ref_at_arm;

  always @(posedge clk) cycle++;

  // Icarus 13 returns wrong answers from $isunknown on a concatenation.
  function automatic bit unknown(input logic [63:0] bits);
    return (^bits) === 1'bx;
  endfunction

  wire [26:0] outputs = {busy, captured, raw_code, error, timeout, arm, start, mode, ref_conversion};

  always @(negedge clk) begin
    if (rst_n && unknown(64'(outputs)))
      unknown_outputs++;
    if (arm && !previous_arm) begin
      arm_rise    = cycle;
      mode_at_arm = mode;
      ref_at_arm  = ref_conversion;
    end
    if (!arm && previous_arm)
      arm_fall = cycle;
    if (start && !previous_start)
      start_rise = cycle;
    if (!start && previous_start)
      start_fall = cycle;
    if (captured) begin
      capture_cycle = cycle;
      captures++;
    end
    previous_arm   = arm;
    previous_start = start;
  end

  // FAKE CORE
  // Counts and phase are unknown while the TDC runs, so any early capture shows as X.
  real done_delay = 130.0;
  bit  deliver_done = 1'b1;
  int  flips = 0;
  bit  bubble = 1'b0;

  function automatic int rising_edges(int total, int edge_flip);
    return total < edge_flip ? 0 : (total - edge_flip) / 64 + 1;
  endfunction

  function automatic logic [31:0] phase_of(int total);
    int p;
    p = total % 64;
    if (p <= 32)
      return 32'((64'd1 << p) - 1) ^ ODD_CELLS;
    return ~32'((64'd1 << (p - 32)) - 1) ^ ODD_CELLS;
  endfunction

  always @(posedge start) begin
    count_a = 'x;
    count_b = 'x;
    phase   = 'x;
    if (deliver_done) begin
      #(done_delay);
      if (arm && start) begin
        count_a = 9'(rising_edges(flips, 1));
        count_b = 9'(rising_edges(flips, 17));
        phase   = phase_of(flips) ^ (bubble ? 32'h0000_1000 : 32'h0);
        #0.5 done = 1'b1;
      end
    end
  end

  always @(negedge arm) begin
    done    = 1'b0;
    count_a = '0;
    count_b = '0;
    phase   = ODD_CELLS;
  end

  // CHECKS
  task automatic check(input string what, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (cycle %0d)", what, cycle);
    end
  endtask

  // One request; the expected capture edge counts rising edges from start.
  task automatic run(input string name, input bit fine, input bit reference, input int total,
                     input real delay, input bit arrives, input int capture_after_start,
                     input bit expect_error, input bit expect_timeout);
    int request_cycle;
    captures   = 0;
    flips      = total;
    done_delay = delay;
    deliver_done = arrives;
    @(negedge clk);
    mode_request  = fine;
    ref_request   = reference;
    convert       = 1'b1;
    request_cycle = cycle;
    @(negedge clk);
    convert      = 1'b0;
    mode_request = ~fine;
    ref_request  = ~reference;
    wait (!busy);
    repeat (3) @(negedge clk);

    check({name, ": arm on the request edge"}, arm_rise == request_cycle + 1);
    check({name, ": mode and ref registered"}, mode_at_arm == fine && ref_at_arm == reference);
    check({name, ": mode and ref held"}, mode == fine && ref_conversion == reference);
    check({name, ": start one cycle after arm"}, start_rise == arm_rise + 1);
    check({name, ": capture edge"}, capture_cycle == start_rise + capture_after_start);
    check({name, ": one capture"}, captures == 1);
    check({name, ": arm falls one edge after capture"}, arm_fall == capture_cycle + 1);
    check({name, ": start falls one cycle after arm"}, start_fall == arm_fall + 1);
    check({name, ": error flag"}, error == expect_error);
    check({name, ": time-out flag"}, timeout == expect_timeout);
    if (!expect_error)
      check({name, ": raw code"}, raw_code == 17'(total));
    else
      check({name, ": raw code cleared"}, raw_code == 17'd0);
  endtask

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    #1;
    check("outputs known in reset", !unknown(64'(outputs)));
    check("core idle in reset", !arm && !start && !busy && !captured);
    #229;
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Done between rising edges 1 and 2 after start passes the synchroniser on edges 2 and 3, so the
    // code is registered on edge 4, within three cycles of done, and arm falls on edge 5.
    run("fast", 1'b0, 1'b0, 3270, 130.0, 1'b1, 4, 1'b0, 1'b0);
    run("reference", 1'b0, 1'b1, 2700, 102.0, 1'b1, 4, 1'b0, 1'b0);
    run("fine", 1'b1, 1'b0, 26160, 1640.0, 1'b1, 19, 1'b0, 1'b0);
    run("fast code 17", 1'b0, 1'b0, 17, 130.0, 1'b1, 4, 1'b0, 1'b0);
    run("done just after an edge", 1'b0, 1'b0, 3270, 100.5, 1'b1, 4, 1'b0, 1'b0);
    run("done just before an edge", 1'b0, 1'b0, 3270, 199.0, 1'b1, 4, 1'b0, 1'b0);
    bubble = 1'b1;
    run("fast bubble", 1'b0, 1'b0, 3270, 130.0, 1'b1, 4, 1'b1, 1'b0);
    bubble = 1'b0;

    // TIME-OUT
    run("fast time-out", 1'b0, 1'b0, 3270, 0.0, 1'b0, 16, 1'b1, 1'b1);
    run("fine time-out", 1'b1, 1'b0, 3270, 0.0, 1'b0, 64, 1'b1, 1'b1);
    run("fast, last done in time", 1'b0, 1'b0, 3270, 1330.0, 1'b1, 16, 1'b0, 1'b0);
    run("fast, done one cycle late", 1'b0, 1'b0, 3270, 1430.0, 1'b1, 16, 1'b1, 1'b1);
    run("fine, done past the fast limit", 1'b1, 1'b0, 3270, 2430.0, 1'b1, 27, 1'b0, 1'b0);
    run("fast after a time-out", 1'b0, 1'b0, 4000, 130.0, 1'b1, 4, 1'b0, 1'b0);

    // RESET DURING A CONVERSION
    @(negedge clk);
    convert = 1'b1;
    @(negedge clk);
    convert = 1'b0;
    repeat (2) @(negedge clk);
    #10 rst_n = 1'b0;
    #1;
    check("reset clears the core", !arm && !start && !busy && !unknown(64'(outputs)));
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("idle after reset", !busy && !arm && !start);

    check("no unknown output after reset", unknown_outputs == 0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

endmodule
