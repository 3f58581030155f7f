`timescale 1ns/1ps

module tb_controller;

  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;
  localparam int OUTPUT_BITS = 37;
  localparam int FAST_TIMEOUT = 16, FINE_TIMEOUT = 64;  // clk cycles from start
  localparam int GAIN_BITS = 20;

  // RECORD KINDS AND FAULTS
  localparam int END = 0, RESET = 1, CONVERSION = 2, GAINS = 3, ENABLE = 4, IDLE = 5;
  localparam int NONE = 0, TIMEOUT = 1, TWO_TRANSITIONS = 2, FULL_SCALE = 3, DISAGREE = 4,
                 RESET_DURING = 5, MODE_CHANGE = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic        mode = 1'b0;
  logic [12:0] temp_out;
  logic        locked, valid, error;
  logic [16:0] raw_code;
  logic        arm, start, core_mode, ref_conversion;
  logic        done = 1'b0;
  logic [8:0]  count_a = '0;
  logic [8:0]  count_b = '0;
  logic [31:0] phase = ODD_CELLS;

  controller dut (
    .clk, .rst_n, .enable, .mode, .temp_out, .locked, .valid, .error, .raw_code,
    .arm, .start, .core_mode, .ref_conversion, .done, .count_a, .count_b, .phase
  );

  always #50 clk = ~clk;

  int failures = 0;
  int checks = 0;
  int records = 0;
  int step = 0;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS step %0d: %s", step, what);
    end
  endtask

  // CYCLE RECORD
  // Outputs are sampled at the falling edge, so an event carries the number of the rising edge
  // that caused it.
  int cycle = 0;
  int arm_rise_cycle = 0;
  int arm_fall_cycle = 0;
  int start_rise_cycle = 0;
  int arm_rises = 0;
  int valid_pulses = 0;
  int valid_run = 0;
  int longest_valid = 0;
  logic previous_arm = 1'b0;
  logic previous_start = 1'b0;
  logic previous_locked = 1'b0;
  logic previous_rst_n = 1'b0;
  logic [OUTPUT_BITS-1:0] unknown_mask = '0;
  bit   watching = 1'b0;

  // GATED CLOCK
  // A quiet edge leaves rst_n high and arm and start low before and after it. Before locked rises,
  // quiet edges belong to the divider, which needs the gate open; after it they are idle, and the
  // gate must stay shut.
  int gated_edges = 0;
  int counted_gated_edges = 0;
  int divider_edges = 0;
  int divider_stalls = 0;
  int idle_edges = 0;
  int idle_pulses = 0;
  int checked_idle_pulses = 0;
  bit pulsed;
  bit quiet;

  always @(posedge dut.gated_clk) gated_edges++;

  wire [OUTPUT_BITS-1:0] outputs = {temp_out, locked, valid, error, raw_code, arm, start, core_mode,
                                    ref_conversion};

  always @(posedge clk) cycle++;

  // Each bit is tested alone, because $isunknown on a concatenation is unreliable in Icarus 13.
  always @(negedge clk) begin
    if (watching)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown_mask[i] = 1'b1;
    if (arm && !previous_arm) begin
      arm_rise_cycle = cycle;
      arm_rises++;
      valid_pulses   = 0;
    end
    if (!arm && previous_arm)
      arm_fall_cycle = cycle;
    if (start && !previous_start)
      start_rise_cycle = cycle;

    pulsed = gated_edges != counted_gated_edges;
    counted_gated_edges = gated_edges;
    quiet = watching && rst_n && previous_rst_n && arm === 1'b0 && previous_arm === 1'b0 &&
            start === 1'b0 && previous_start === 1'b0;
    if (quiet && previous_locked === 1'b0) begin
      divider_edges++;
      if (!pulsed)
        divider_stalls++;
    end else if (quiet && previous_locked === 1'b1) begin
      idle_edges++;
      if (pulsed)
        idle_pulses++;
    end
    if (valid === 1'b1) begin
      valid_run++;
      if (valid_run == 1)
        valid_pulses++;
      if (valid_run > longest_valid)
        longest_valid = valid_run;
    end else begin
      valid_run = 0;
    end
    previous_arm    = arm;
    previous_start  = start;
    previous_locked = locked;
    previous_rst_n  = rst_n;
  end

  // CORE MODEL
  // Counts and phase are unknown while the TDC runs, so an early capture shows as X. A conversion
  // number stops a done that was due before a reset from landing in a later conversion.
  logic [31:0] next_phase;
  logic [8:0]  next_count_a, next_count_b;
  int          next_delay;
  bit          next_arrives;
  int          conversion_number = 0;

  task automatic deliver(input logic [31:0] held_phase, input logic [8:0] held_a, held_b,
                         input int delay, input int number);
    #(delay);
    if (arm && start && number == conversion_number) begin
      count_a = held_a;
      count_b = held_b;
      phase   = held_phase;
      #0.5 done = 1'b1;
    end
  endtask

  always @(posedge start) begin
    conversion_number++;
    count_a = 'x;
    count_b = 'x;
    phase   = 'x;
    if (next_arrives)
      fork
        deliver(next_phase, next_count_a, next_count_b, next_delay, conversion_number);
      join_none
  end

  always @(negedge arm) begin
    done    = 1'b0;
    count_a = '0;
    count_b = '0;
    phase   = ODD_CELLS;
  end

  // WAITS
  task automatic wait_for_arm(input int rises_before, input int limit, output bit seen);
    seen = arm_rises > rises_before;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk);
      #1 seen = arm_rises > rises_before;
    end
  endtask

  task automatic wait_for_disarm(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk);
      seen = arm === 1'b0;
    end
  endtask

  task automatic check_gate_idle();
    check($sformatf("gated clk still while idle (pulsed on %0d edges)", idle_pulses - checked_idle_pulses),
          idle_pulses == checked_idle_pulses);
    checked_idle_pulses = idle_pulses;
  endtask

  // RECORDS
  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    divider_edges  = 0;
    divider_stalls = 0;
    #1 watching = 1'b1;
    check("outputs known in reset", (^outputs) !== 1'bx);
    check("outputs cleared in reset", outputs[OUTPUT_BITS-1:4] == '0 && !arm && !start);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic conversion(input int fd);
    int role, expect_mode, expect_ref, fault, delay, expect_raw, expect_error, expect_valid;
    int expect_temp, interval, count;
    logic [31:0] word;
    int a, b;
    bit seen;
    int waited_from;
    int rises_before;
    int limit;

    rises_before = arm_rises;

    count = $fscanf(fd, "%d %d %d %d %h %d %d %d %d %d %d %d %d\n", role, expect_mode, expect_ref,
                    fault, word, a, b, delay, expect_raw, expect_error, expect_valid, expect_temp,
                    interval);
    if (count != 13) begin
      $display("MISS step %0d: unreadable conversion record", step);
      failures++;
      return;
    end
    next_phase   = word;
    next_count_a = 9'(a);
    next_count_b = 9'(b);
    next_delay   = delay;
    next_arrives = fault != TIMEOUT;
    if (role == 3)
      mode = expect_mode[0];

    waited_from = arm_rise_cycle;
    wait_for_arm(rises_before, 1200, seen);
    check("conversion starts", seen);
    if (!seen)
      return;
    check($sformatf("core mode %0d, ref %0d at arm (got %b, %b)", expect_mode, expect_ref, core_mode,
                    ref_conversion), core_mode == expect_mode[0] && ref_conversion == expect_ref[0]);
    check_gate_idle();
    if (interval != 0)
      check($sformatf("%0d cycles from the last conversion (got %0d)", interval,
                      arm_rise_cycle - waited_from), arm_rise_cycle - waited_from == interval);
    if (fault == MODE_CHANGE)
      mode = !mode;

    if (fault == RESET_DURING) begin
      @(posedge start);
      repeat (2) @(negedge clk);
      rst_n = 1'b0;
      divider_edges  = 0;
      divider_stalls = 0;
      #1;
      check("reset during a conversion clears the outputs and the core",
            outputs[OUTPUT_BITS-1:4] == '0 && !arm && !start && (^outputs) !== 1'bx);
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      return;
    end

    // The checks wait one more falling edge, so the monitor has counted the valid pulse.
    wait_for_disarm(200, seen);
    check("conversion ends", seen);
    @(negedge clk);
    if (fault == TIMEOUT) begin
      limit = expect_mode == 1 ? FINE_TIMEOUT : FAST_TIMEOUT;
      check($sformatf("time-out clears the core %0d to %0d cycles after start (got %0d)", limit, limit + 2,
                      arm_fall_cycle - start_rise_cycle),
            arm_fall_cycle - start_rise_cycle >= limit && arm_fall_cycle - start_rise_cycle <= limit + 2);
    end
    check($sformatf("raw_code %0d (got %0d)", expect_raw, raw_code), raw_code == 17'(expect_raw));
    check($sformatf("error %0d (got %b)", expect_error, error), error == expect_error[0]);
    check($sformatf("%0d valid pulses (got %0d)", expect_valid, valid_pulses), valid_pulses == expect_valid);
    check($sformatf("temp_out %0d (got %0d)", expect_temp, $signed(temp_out)),
          $signed(temp_out) == 13'(expect_temp));
    check($sformatf("core mode held (got %b)", core_mode), core_mode == expect_mode[0]);
    check($sformatf("locked %0d (got %b)", role == 3, locked), locked == (role == 3));
  endtask

  task automatic gains(input int fd);
    int process_class, code25_fast, code25_fine, count;
    int expected [4];
    bit seen;

    count = $fscanf(fd, "%d %d %d %d %d %d %d\n", process_class, code25_fast, code25_fine,
                    expected[0], expected[1], expected[2], expected[3]);
    if (count != 7) begin
      $display("MISS step %0d: unreadable gain record", step);
      failures++;
      return;
    end
    seen = 1'b0;
    for (int i = 0; i < 200 && !seen; i++) begin
      @(negedge clk);
      seen = locked === 1'b1;
    end
    check("locked rises", seen);
    check($sformatf("class %0d (got %0d)", process_class, dut.calibrate.process_class),
          dut.calibrate.process_class == 2'(process_class));
    check($sformatf("code25 %0d and %0d (got %0d and %0d)", code25_fast, code25_fine,
                    dut.calibrate.code25[0], dut.calibrate.code25[1]),
          dut.calibrate.code25[0] == 17'(code25_fast) && dut.calibrate.code25[1] == 17'(code25_fine));
    for (int i = 0; i < 4; i++)
      check($sformatf("gain %0d is %0d when locked rises (got %0d)", i, expected[i], dut.calibrate.gain[i]),
            dut.calibrate.gain[i] == 20'(expected[i]));
    check($sformatf("gated clk runs through the divider (%0d of %0d edges stopped)", divider_stalls,
                    divider_edges), divider_stalls == 0 && divider_edges >= 4 * GAIN_BITS);
  endtask

  task automatic set_enable(input int fd);
    int level, count;
    count = $fscanf(fd, "%d\n", level);
    if (count != 1) begin
      $display("MISS step %0d: unreadable enable record", step);
      failures++;
      return;
    end
    enable = level[0];
  endtask

  // Enable is low for the whole wait, so no conversion may start and the gate must stay shut.
  task automatic stay_idle(input int fd);
    int cycles, count, rises_before;
    count = $fscanf(fd, "%d\n", cycles);
    if (count != 1) begin
      $display("MISS step %0d: unreadable idle record", step);
      failures++;
      return;
    end
    rises_before = arm_rises;
    repeat (cycles) @(negedge clk);
    #1;
    check($sformatf("no conversion in %0d cycles with enable low (got %0d)", cycles, arm_rises - rises_before),
          arm_rises == rises_before);
    check($sformatf("locked held while idle (got %b)", locked), locked === 1'b1);
    check_gate_idle();
  endtask

  initial begin
    string path;
    int fd, kind, count;
    if (!$value$plusargs("expected=%s", path)) begin
      $display("MISS step 0: no +expected file");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("MISS step 0: can't open %s", path);
      $fatal(1);
    end

    forever begin
      count = $fscanf(fd, "%d %d", kind, step);
      if (count != 2) begin
        $display("MISS step 0: unreadable record after record %0d", records);
        failures++;
        break;
      end
      if (kind == END)
        break;
      records++;
      case (kind)
        RESET:      reset_pulse();
        CONVERSION: conversion(fd);
        GAINS:      gains(fd);
        ENABLE:     set_enable(fd);
        IDLE:       stay_idle(fd);
        default: begin
          $display("MISS step %0d: unknown record kind %0d", step, kind);
          failures++;
        end
      endcase
    end

    step = records;
    check($sformatf("valid high for one cycle at a time (longest %0d)", longest_valid), longest_valid <= 1);
    check_gate_idle();
    check($sformatf("idle edges seen after locked (got %0d)", idle_edges), idle_edges > 0);
    $display("records = %0d", records);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $finish;
  end

endmodule
