`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 50.0;
  localparam real SETTLE = 1.0;  // decisions change this long after their edge
  localparam int MOST = 65536;
  localparam real START = 10 * PERIOD;  // t(0), the first rising edge after reset

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic [1:0] s1 = 'x, s2 = 'x, s3 = 'x;
  logic [2:0] f = 'x;
  logic [4:0] code;

  logic [1:0] word1[MOST], word2[MOST], word3[MOST];
  logic [2:0] thermometer[MOST];
  int expected[MOST];
  int samples = 0;
  int checks = 0;
  int failures = 0;
  int unknown = 0;
  bit running = 0;

  emmpipe_correct dut (
      .clk(clk),
      .rst_n(rst_n),
      .s1(s1),
      .s2(s2),
      .s3(s3),
      .f(f),
      .code(code)
  );

  // vectors written by the model
  initial begin
    string path;
    int file, fields;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %h %h %d\n", word1[samples], word2[samples], word3[samples],
                       thermometer[samples], expected[samples]);
      if (fields != 5) $fatal(1, "vector line %0d has %0d fields", samples + 1, fields);
      samples++;
      if (samples == MOST) $fatal(1, "more than %0d vectors", MOST);
    end
    $fclose(file);
  end

  // Registers left without reset show only when the clock restarts with the edge that reads them
  // first, so the bench runs once with +first_edge=fall and once with +first_edge=rise.
  bit clock_on = 0;
  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // every input unknown until reset
  initial begin
    string first_edge;
    if (!$value$plusargs("first_edge=%s", first_edge)) $fatal(1, "no +first_edge= rise or fall");
    if (first_edge != "rise" && first_edge != "fall") $fatal(1, "first_edge is %s", first_edge);
    #(PERIOD) rst_n = 1'b0;
    #(SETTLE) expect_reset("reset with every input unknown");
    #(PERIOD - SETTLE) clk = first_edge == "fall";
    #(PERIOD + SETTLE) {s1, s2, s3, f} = '0;
    // released a quarter period before the first edge
    #(START - PERIOD / 4 - (first_edge == "fall" ? PERIOD / 2 : 0) - $realtime) rst_n = 1'b1;
    clock_on = 1;
    running  = 1;
  end

  // no unknown output after reset, just before each edge
  initial begin
    #(START - PERIOD / 2 - SETTLE);
    forever begin
      if (running && $isunknown(code)) begin
        unknown++;
        $display("%0t: code %b after reset", $time, code);
      end
      #(PERIOD / 2);
    end
  end

  // decisions at their analog times, codes checked around t(n+3) and t(n+4)
  initial begin
    #(START + SETTLE);
    for (int m = 1; m < samples + 4; m++) begin
      #(START + m * PERIOD - SETTLE - $realtime);
      if (m >= 4) check(m - 4, "before t(n+4)");
      #(START + m * PERIOD + SETTLE - $realtime);
      if (m <= samples) s1 = word1[m-1];
      if (m >= 2 && m <= samples + 1) s3 = word3[m-2];
      if (m >= 3 && m <= samples + 2) check(m - 3, "after t(n+3)");
      #(START + (m + 0.5) * PERIOD + SETTLE - $realtime);
      if (m <= samples) s2 = word2[m-1];
      if (m >= 2 && m <= samples + 1) f = thermometer[m-2];
    end
    reset_again();
    $display("samples = %0d", samples);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // a second reset between edges clears the code at once
  task automatic reset_again();
    #(PERIOD / 4);
    running  = 0;
    rst_n    = 1'b0;
    clock_on = 0;
    #(SETTLE) expect_reset("second reset");
    {s1, s2, s3, f} = 'x;
    #(PERIOD) expect_reset("second reset, every input unknown");
    {s1, s2, s3, f} = '0;
    #(PERIOD) rst_n = 1'b1;
    clock_on = 1;
    running  = 1;
    #(4 * PERIOD);
  endtask

  task automatic expect_reset(input string moment);
    if ($isunknown(code)) begin
      unknown++;
      $display("%0t %s: code %b", $time, moment, code);
    end else if (code != 5'd0) begin
      failures++;
      $display("%0t %s: code %0d, not 0", $time, moment, code);
    end
  endtask

  task automatic check(input int n, input string moment);
    checks++;
    if ($isunknown(code)) begin
      unknown++;
      $display("sample %0d %s: code %b", n, moment, code);
    end else if (int'(code) != expected[n]) begin
      failures++;
      $display("sample %0d %s: code %0d, expected %0d", n, moment, code, expected[n]);
    end
  endtask

endmodule
