// When ser16to8's RTL takes each word, in ps after the word-clock edge that launched it
`timescale 1ps / 1ps

module ser16to8_capture_tb;

  localparam int unsigned HalfPeriod = 250;
  localparam int unsigned NumWords = 8;
  localparam int unsigned MaxCycles = 40;

  logic        ck2 = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word = 16'h0000;
  logic [7:0]  d;
  logic        wclk;

  ser16to8 dut (
    .ck2_i  (ck2),
    .rst_ni (rst_n),
    .word_i (word),
    .d_o    (d),
    .wclk_o (wclk)
  );

  always #(HalfPeriod) ck2 = ~ck2;

  // Core stand-in
  // Every word differs from the reset value and from the others, so word_q changes exactly
  // when a word is taken and its value tells which launch it came from.
  logic [15:0] launched [$];
  longint      launch_time [$];
  int unsigned captures = 0;

  always @(posedge wclk) begin
    launch_time.push_back($time);
    launched.push_back(16'h1357 * 16'(launched.size() + 1));
    #1 word = launched[$];
  end

  always @(dut.word_q) begin
    if (rst_n === 1'b1) begin
      int found;
      found = -1;
      foreach (launched[i]) begin
        if (launched[i] === dut.word_q) found = i;
      end
      if (found < 0) begin
        $display("unexpected word %h at %0t ps", dut.word_q, $time);
      end else begin
        $display("capture_ps = %0d", $time - launch_time[found]);
        captures++;
      end
    end
  end

  initial begin
    repeat (3) @(posedge ck2);
    #100 rst_n = 1'b1;
    repeat (MaxCycles) @(posedge ck2);
    $display("captures = %0d", captures);
    $finish;
  end

endmodule
