// Column accumulator of the weighted bitstream.
`timescale 1ns / 1ps

module column_accumulator (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,
    input  logic        d,
    input  logic [17:0] h,
    input  logic        dump,
    output logic [27:0] word
);

  logic        gated_clock;
  logic        bit_sample;
  logic [27:0] sum;
  logic [27:0] total;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (clk),
      .GATE(en)
  );

  // The comparator decides at the rising edge, so d is taken on the falling edge of the free clock.
  // The first enabled edge then uses the bit taken in the clock before it, while the gate was still off.
  always_ff @(negedge clk) bit_sample <= d;

  assign total = sum + (bit_sample ? {10'd0, h} : 28'd0);

  // ACCUMULATE AND DUMP
  // rst is asynchronous, as in the generator. It clears the word too, so nothing is left unknown,
  // and the word must be read before the next rst.
  always_ff @(posedge gated_clock or posedge rst) begin
    if (rst) begin
      sum  <= 28'd0;
      word <= 28'd0;
    end else if (dump) begin
      sum  <= 28'd0;
      word <= total;
    end else begin
      sum <= total;
    end
  end

endmodule
