// Parabolic weights of the decimator, one per enabled clock.
`timescale 1ns / 1ps

module coefficient_generator #(
    parameter int OSR = 1000
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,
    output logic [17:0] h,
    output logic        dump
);

  logic        gated_clock;
  logic [17:0] h_prev;
  logic [18:0] h_next;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (clk),
      .GATE(en)
  );

  // RECURRENCE
  assign h_next = {h, 1'b0} - {1'b0, h_prev} - 19'd2;
  assign dump   = (h_next == 19'd0);

  // rst acts asynchronously, because the gated clock is off while en is low.
  // It is released while en is still low, so no gated edge lies near the release.
  always_ff @(posedge gated_clock or posedge rst) begin
    if (rst) begin
      h      <= 18'(OSR);
      h_prev <= 18'd0;
    end else if (dump) begin
      h      <= 18'(OSR);
      h_prev <= 18'd0;
    end else begin
      h      <= h_next[17:0];
      h_prev <= h;
    end
  end

endmodule
