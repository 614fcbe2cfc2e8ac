// Self-checking testbench of ser16to8 under Icarus
`timescale 1ps / 1ps

module ser16to8_tb;

  localparam int unsigned HalfPeriod = 250;
  localparam int unsigned LowHalfDelay = 3 * HalfPeriod;
  localparam int unsigned HighHalfDelay = 5 * HalfPeriod;
  localparam int unsigned NumWords = 40;

  logic        ck2;
  logic        rst_n;
  logic [15:0] word;
  logic [7:0]  d;
  logic        wclk;

  ser16to8 dut (
    .ck2_i  (ck2),
    .rst_ni (rst_n),
    .word_i (word),
    .d_o    (d),
    .wclk_o (wclk)
  );

  int unsigned errors = 0;
  int unsigned checks = 0;
  int unsigned halves_seen = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("%0t ps: %s", $time, message);
  endtask

  // Clock
  initial begin
    ck2 = 1'b0;
    forever #(HalfPeriod) ck2 = ~ck2;
  end

  // Core stand-in: one word on each rising word clock edge
  logic [15:0] fixed_words [$] = '{16'hE41B, 16'h6C35, 16'h9A53, 16'h0000, 16'hFFFF};
  logic [15:0] launched [$];
  longint      launch_time [$];
  bit          sending = 1'b0;

  always @(posedge wclk) begin
    if (sending) begin
      launch_time.push_back($time);
      launched.push_back(fixed_words.size() > 0 ? fixed_words.pop_front() : 16'($urandom));
      #20 word = launched[$];
    end
  end

  // No unknown outputs out of reset
  always @(ck2 or d or wclk) begin
    if (rst_n === 1'b1 && $time > 0 && ($isunknown(d) || $isunknown(wclk))) begin
      fail($sformatf("unknown output d=%b wclk=%b", d, wclk));
    end
  end

  // d may only move on a falling ck2 edge
  always @(d) begin
    if (rst_n === 1'b1 && ck2 !== 1'b0) begin
      fail($sformatf("d changed to %h while ck2 is high", d));
    end
  end

  // Half-word order, checked just after each falling ck2 edge
  always @(negedge ck2) begin
    #1;
    if (rst_n === 1'b1) begin
      logic [7:0] expected;
      bit         found;
      expected = 8'h00;
      found = 1'b0;
      for (int i = 0; i < launched.size(); i++) begin
        longint age;
        logic [15:0] sent;
        age = $time - 1 - launch_time[i];
        sent = launched[i];
        if (age == LowHalfDelay) begin
          expected = sent[7:0];
          found = 1'b1;
        end else if (age == HighHalfDelay) begin
          expected = sent[15:8];
          found = 1'b1;
        end
      end
      checks++;
      if (found) halves_seen++;
      if (d !== expected) begin
        fail($sformatf("d = %h, expected %h", d, expected));
      end
    end
  end

  task automatic apply_reset();
    rst_n = 1'b0;
    #1;
    if (d !== 8'h00 || wclk !== 1'b0) begin
      fail($sformatf("reset left d=%b wclk=%b", d, wclk));
    end
    repeat (3) @(posedge ck2);
    #100 rst_n = 1'b1;
  endtask

  initial begin
    word = 16'hxxxx;
    rst_n = 1'b1;
    #(HalfPeriod / 2);
    apply_reset();

    // Fixed words come first, so that an order error is easy to read
    word = 16'h0000;
    sending = 1'b1;
    repeat (NumWords) @(posedge wclk);

    // Reset in the middle of a word, then start again
    #130;
    sending = 1'b0;
    launched.delete();
    launch_time.delete();
    apply_reset();
    fixed_words = '{16'h9A53, 16'h1234};
    sending = 1'b1;
    repeat (NumWords / 2) @(posedge wclk);
    repeat (4) @(posedge ck2);

    if (halves_seen < NumWords) fail($sformatf("only %0d half-words checked", halves_seen));

    if (errors == 0) begin
      $display("PASS: %0d falling edges checked, %0d half-words in order", checks, halves_seen);
      $finish;
    end else begin
      $display("FAIL: %0d errors in %0d falling edges", errors, checks);
      $fatal(1, "ser16to8 testbench failed");
    end
  end

endmodule
