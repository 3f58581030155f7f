// Switching workload of the controller for its power: calibration, then fast conversions at 50 kS/s.
`timescale 1ns/1ps

module workload;

  localparam logic [31:0] ODD_CELLS = 32'haaaa_aaaa;
  localparam int CONVERSIONS = 16;
  localparam int PERIOD_NS = 20_000;  // 50 kS/s

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  // CORE MODEL
  // Each conversion takes the next word of the table: phase, count_a, count_b and the time from
  // start to done in ns. The first three are the calibration's fast, reference and fine conversions.
  logic [63:0] words [CONVERSIONS];
  logic [63:0] word;
  int          conversion = 0;

  always @(posedge start) begin
    word = words[conversion];
    conversion++;
    #(word[63:52]);
    phase   = word[31:0];
    count_a = word[40:32];
    count_b = word[49:41];
    #0.5 done = 1'b1;
  end

  always @(negedge arm) begin
    done    = 1'b0;
    count_a = '0;
    count_b = '0;
    phase   = ODD_CELLS;
  end

  // RUN
  // The window opens on the first arm after lock and spans whole conversion periods, so the
  // activity is that of the steady 50 kS/s rate.
  string words_file, vcd_file;
  int    periods;

  initial begin
    if (!$value$plusargs("words=%s", words_file) || !$value$plusargs("vcd=%s", vcd_file) ||
        !$value$plusargs("periods=%d", periods)) begin
      $display("workload: +words, +vcd and +periods are needed");
      $fatal(1);
    end
    $readmemh(words_file, words);
    #220 rst_n = 1'b1;

    wait (locked === 1'b1);
    @(posedge arm);
    #1;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    #(periods * PERIOD_NS);
    $dumpflush;

    if (error !== 1'b0 || conversion + periods + 1 > CONVERSIONS) begin
      $display("workload: error %b after %0d conversions", error, conversion);
      $fatal(1);
    end
    $display("workload: %0d conversions, temp_out %0d, window %0d ns", conversion, $signed(temp_out),
             periods * PERIOD_NS);
    $finish;
  end

endmodule
