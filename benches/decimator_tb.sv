// Testbench of the decimator over rows with blanking gaps and a reset test from power-up.
`timescale 1ns / 1ps

module decimator_tb;

  parameter int OSR = 1000;
  parameter int GAP = 333;  // blanking clocks between rows
  parameter int RESET_CLOCKS = 2;
  parameter real PERIOD = 15.0;

  logic             clk = 1'b0;
  logic             rst = 1'b0;
  logic             en = 1'bx;
  logic [7:0]       d = 8'bx;
  logic [7:0][27:0] word;
  logic             dump;

  decimator #(
      .OSR(OSR)
  ) dut (
      .clk (clk),
      .rst (rst),
      .en  (en),
      .d   (d),
      .word(word),
      .dump(dump)
  );

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS STATE
  int          out_file;
  int          bits_file = 0;
  string       bits_path;
  int          rows = 4;
  logic [31:0] state = 32'h2545_f491;  // fixed seed of the xorshift generator
  logic [7:0]  row_bits   [OSR];
  int          density    [8];
  int          row = -1;
  int          enabled_clock = -1;  // index of the next enabled edge in the row, -1 outside rows
  int          dump_at    [$];
  bit          checking = 1'b0;
  int          unknown_outputs = 0;

  function automatic logic [31:0] next_random();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return state;
  endfunction

  // MODEL BITSTREAMS
  // Every row after the first takes its bits from the file of +bits, one line of OSR characters for each column in
  // turn. Any other length or character stops the run with an error, because a broken file must not leave a
  // clean word file behind.
  task automatic read_column(input int number, input int column);
    string line;
    int    length;
    length = $fgets(line, bits_file);
    if (length == 0) $fatal(1, "%s ends before row %0d column %0d", bits_path, number, column);
    if (line[length - 1] == "\n") length--;
    if (length != OSR)
      $fatal(1, "%s: row %0d column %0d holds %0d characters, not %0d", bits_path, number, column, length, OSR);
    for (int n = 0; n < OSR; n++) begin
      if (line[n] != "0" && line[n] != "1")
        $fatal(1, "%s: row %0d column %0d holds a character other than 0 or 1", bits_path, number, column);
      row_bits[n][column] = (line[n] == "1");
    end
  endtask

  // One row of bits for the eight columns. Row 0 holds the hand-checkable patterns.
  task automatic make_row(input int number);
    if (number > 0) begin
      for (int column = 0; column < 8; column++) read_column(number, column);
      return;
    end
    for (int column = 0; column < 8; column++) density[column] = next_random() % 1001;
    for (int n = 0; n < OSR; n++) begin
      for (int column = 0; column < 8; column++)
        row_bits[n][column] = (next_random() % 1000) < density[column];
      row_bits[n][0] = 1'b1;
      row_bits[n][1] = 1'b0;
      row_bits[n][2] = (n == 0);
      row_bits[n][3] = (n == OSR - 1);
      row_bits[n][4] = n[0];
    end
  endtask

  task automatic write_row(input int number);
    $fdisplay(out_file, "row %0d", number);
    for (int column = 0; column < 8; column++) begin
      $fwrite(out_file, "bits %0d ", column);
      for (int n = 0; n < OSR; n++) $fwrite(out_file, "%0d", row_bits[n][column]);
      $fdisplay(out_file, "");
      $fdisplay(out_file, "word %0d %0d", column, word[column]);
    end
    $fwrite(out_file, "dump");
    foreach (dump_at[index]) $fwrite(out_file, " %0d", dump_at[index]);
    $fdisplay(out_file, "");
  endtask

  // The comparator decides just after the rising edge, so row_bits[n] is driven 1 ns after
  // the rising edge that comes before enabled edge n.
  task automatic drive_bit(input int n);
    #1.0;
    if (n >= 0 && n < OSR) d = row_bits[n];
    else d = next_random();
  endtask

  // RESET TEST
  // Every output is sampled at every falling edge from the first rst on.
  always @(negedge clk) begin
    if (checking) begin
      if ($isunknown(dump)) unknown_outputs++;
      for (int column = 0; column < 8; column++) if ($isunknown(word[column])) unknown_outputs++;
    end
    if (enabled_clock >= 0 && dump === 1'b1) dump_at.push_back(enabled_clock);
  end

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) path = "decimator_words.txt";
    void'($value$plusargs("rows=%d", rows));
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", path);
    if ($value$plusargs("bits=%s", bits_path)) begin
      bits_file = $fopen(bits_path, "r");
      if (bits_file == 0) $fatal(1, "cannot read %s", bits_path);
    end else if (rows > 1) begin
      $fatal(1, "rows after the first need +bits");
    end
    $fdisplay(out_file, "osr %0d gap %0d", OSR, GAP);

    // POWER-UP
    // en and d start unknown, and no flop holds a known value.
    repeat (5) @(posedge clk);

    for (row = 0; row < rows; row++) begin
      make_row(row);

      // BLANKING
      // rst is asserted near the end of the gap and released 3 ns after a rising edge,
      // together with en, so the next OSR rising edges are the enabled ones.
      for (int clock = 0; clock < GAP; clock++) begin
        @(posedge clk);
        fork
          drive_bit(clock == GAP - 1 ? 0 : -1);
          begin
            #3.0;
            if (clock == GAP - RESET_CLOCKS - 1) begin
              rst = 1'b1;
              en = 1'b0;
            end
            if (clock == GAP - RESET_CLOCKS) checking = 1'b1;
            if (clock == GAP - 1) begin
              rst = 1'b0;
              en = 1'b1;
              enabled_clock = 0;
              dump_at.delete();
            end
          end
        join
      end

      // CONVERSION
      for (int n = 0; n < OSR; n++) begin
        @(posedge clk);
        enabled_clock = n + 1;
        fork
          drive_bit(n + 1);
          begin
            #3.0;
            if (n == OSR - 1) begin
              en = 1'b0;
              enabled_clock = -1;
            end
          end
        join
      end

      @(negedge clk);
      write_row(row);
    end

    // TAIL
    if (bits_file != 0) begin
      string extra;
      if ($fgets(extra, bits_file) != 0) $fatal(1, "%s holds more than %0d lines", bits_path, 8 * (rows - 1));
      $fclose(bits_file);
    end
    repeat (10) @(posedge clk);
    $fdisplay(out_file, "unknown %0d", unknown_outputs);
    $fdisplay(out_file, "end %0d", rows);
    $fclose(out_file);
    $finish;
  end

endmodule
