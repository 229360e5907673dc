`timescale 1ns / 1ps

module correct_tb;

  localparam real PERIOD = 50.0;
  localparam real SETTLE = 1.0;  // decisions change this long after their edge
  localparam int SAMPLES = 64;

  logic clk = 1'b1;
  logic rst_n;
  logic [1:0] s1 = '0, s2 = '0, s3 = '0;
  logic [2:0] f = '0;
  logic [4:0] code;

  logic [1:0] word1[SAMPLES], word2[SAMPLES], word3[SAMPLES];
  logic [2:0] thermometer[SAMPLES];
  int expected[SAMPLES];
  int checks = 0;
  int failures = 0;
  int unknown = 0;
  int seed = 7;

  emmpipe_correct dut (
      .clk(clk),
      .rst_n(rst_n),
      .s1(s1),
      .s2(s2),
      .s3(s3),
      .f(f),
      .code(code)
  );

  // rising edge t(n) at n periods
  always #(PERIOD / 2) clk = ~clk;

  // the reset falls at time zero, so it is an edge
  initial rst_n = 1'b0;

  function automatic int ones(input logic [2:0] bits);
    return int'(bits[0]) + int'(bits[1]) + int'(bits[2]);
  endfunction

  // random words with bubbles
  initial begin
    for (int n = 0; n < SAMPLES; n++) begin
      word1[n] = 2'($random(seed));
      word2[n] = 2'($random(seed));
      word3[n] = 2'($random(seed));
      thermometer[n] = 3'($random(seed));
      expected[n] = 8 * ones({1'b0, word1[n]}) + 4 * ones({1'b0, word2[n]})
          + 2 * ones({1'b0, word3[n]}) + ones(thermometer[n]);
    end
  end

  // decisions at their analog times, codes checked around t(n+3) and t(n+4)
  initial begin
    #(PERIOD / 4) rst_n = 1'b1;
    for (int m = 1; m < SAMPLES + 4; m++) begin
      #(m * PERIOD - SETTLE - $realtime);
      if (m >= 4) check(m - 4, "before t(n+4)");
      #(m * PERIOD + SETTLE - $realtime);
      if (m <= SAMPLES) s1 = word1[m-1];
      if (m >= 2 && m <= SAMPLES + 1) s3 = word3[m-2];
      if (m >= 3 && m <= SAMPLES + 2) check(m - 3, "after t(n+3)");
      #((m + 0.5) * PERIOD + SETTLE - $realtime);
      if (m <= SAMPLES) s2 = word2[m-1];
      if (m >= 2 && m <= SAMPLES + 1) f = thermometer[m-2];
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // reset holds the code at zero
  initial begin
    #(PERIOD / 8);
    if (code !== 5'd0) begin
      $display("code %b during reset", code);
      unknown++;
    end
  end

  task automatic check(input int n, input string moment);
    checks++;
    if ($isunknown(code)) begin
      unknown++;
      $display("sample %0d %s: code unknown", n, moment);
    end else if (int'(code) != expected[n]) begin
      failures++;
      $display("sample %0d %s: code %0d, expected %0d", n, moment, code, expected[n]);
    end
  endtask

endmodule
