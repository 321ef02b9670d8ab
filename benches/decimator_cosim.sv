// Decimator RTL with one column, for d_cosim in the transistor decks of the column.
`timescale 1ns / 1ps

module decimator_cosim #(
    parameter int OSR = 128
) (
    input  logic [3:0] controls,  // clk rst en d, first to last in the d_cosim input vector
    output logic [1:0] flags      // dump valid
);

  logic        clk, rst, en, d;
  logic [17:0] h;
  logic        dump;
  logic [27:0] word;
  logic        valid;

  assign {clk, rst, en, d} = controls;
  assign flags = {dump, valid};

  coefficient_generator #(
      .OSR(OSR)
  ) generator (
      .clk (clk),
      .rst (rst),
      .en  (en),
      .h   (h),
      .dump(dump)
  );

  column_accumulator column (
      .clk (clk),
      .rst (rst),
      .en  (en),
      .d   (d),
      .h   (h),
      .dump(dump),
      .word(word)
  );

  // WORD FILE
  // Written into the folder where ngspice runs, one pair of lines for each dump.
  int   word_file;
  int   used = 0;
  logic used_bits[OSR];

  initial begin
    word_file = $fopen("decimator_word.txt", "w");
    if (word_file == 0) $fatal(1, "cannot write decimator_word.txt");
  end

  always @(posedge column.gated_clock or posedge rst) begin
    if (rst) begin
      valid <= 1'b0;
      used = 0;
    end else begin
      if (used < OSR) used_bits[used] = column.bit_sample;
      used = used + 1;
      if (dump) valid <= 1'b1;
    end
  end

  // valid and word change in the same update, so word is already loaded here.
  always @(posedge valid) begin
    $fdisplay(word_file, "word %0d", word);
    $fwrite(word_file, "bits ");
    for (int n = 0; n < used && n < OSR; n++) $fwrite(word_file, "%0d", used_bits[n]);
    if (used != OSR) $fwrite(word_file, " enabled clocks %0d", used);
    $fdisplay(word_file, "");
    $fflush(word_file);
  end

endmodule
