// PRBS7 (x^7 + x^6 + 1) generator, 16 bits a word clock, bit 0 first

module tx_prbs7_gen
  import tx_digital_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  output logic [15:0] word_o
);

  localparam logic [15:0] FirstWord = prbs7_next(7'h7f);

  // The whole word is held in flops, and the next one is made from its last seven
  // bits. The word then leaves from flops, because ser16to8 takes it half a word
  // clock after the launch and the next-word XORs do not fit in front of it.
  logic [15:0] word_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= FirstWord;
    end else if (en_i) begin
      word_q <= prbs7_next(word_q[15:9]);
    end
  end

  assign word_o = word_q;

endmodule
