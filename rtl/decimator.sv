// Parabolic decimator for eight columns.
`timescale 1ns / 1ps

module decimator #(
    parameter int OSR = 1000
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             en,
    input  logic [7:0]       d,
    output logic [7:0][27:0] word,
    output logic             dump
);

  logic [17:0] h;

  coefficient_generator #(
      .OSR(OSR)
  ) generator (
      .clk (clk),
      .rst (rst),
      .en  (en),
      .h   (h),
      .dump(dump)
  );

  for (genvar column = 0; column < 8; column++) begin : columns
    column_accumulator accumulator (
        .clk (clk),
        .rst (rst),
        .en  (en),
        .d   (d[column]),
        .h   (h),
        .dump(dump),
        .word(word[column])
    );
  end

endmodule
