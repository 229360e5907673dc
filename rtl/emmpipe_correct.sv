`timescale 1ns / 1ps

module emmpipe_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] s1,
    input  logic [1:0] s2,
    input  logic [1:0] s3,
    input  logic [2:0] f,
    output logic [4:0] code
);

  logic [1:0] stage1_count;
  logic [1:0] stage2_count;
  logic [1:0] stage3_count;
  logic [1:0] flash_count;

  // The decisions of one sample arrive half a period apart, so the sum
  // grows by one stage at each clock edge and is complete at t(n+3).
  logic [1:0] sum1;  // d1
  logic [2:0] sum12;  // 2 d1 + d2
  logic [3:0] sum123;  // 4 d1 + 2 d2 + d3

  // comparators fired, so a bubble counts one
  assign stage1_count = {1'b0, s1[1]} + {1'b0, s1[0]};
  assign stage2_count = {1'b0, s2[1]} + {1'b0, s2[0]};
  assign stage3_count = {1'b0, s3[1]} + {1'b0, s3[0]};
  assign flash_count  = {1'b0, f[2]} + {1'b0, f[1]} + {1'b0, f[0]};

  // stage 1 on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sum1 <= '0;
    else sum1 <= stage1_count;
  end

  // stage 2 on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sum12 <= '0;
    else sum12 <= {sum1, 1'b0} + {1'b0, stage2_count};
  end

  // stage 3 on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sum123 <= '0;
    else sum123 <= {sum12, 1'b0} + {2'b00, stage3_count};
  end

  // flash and output code on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= {sum123, 1'b0} + {3'b000, flash_count};
  end

endmodule
