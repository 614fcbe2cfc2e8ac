// PRBS7 (x^7 + x^6 + 1) generator, 16 bits a word clock, bit 0 first

module tx_prbs7_gen
  import tx_digital_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  output logic [15:0] word_o
);

  logic [6:0]  state_q;
  logic [15:0] word;

  assign word = prbs7_next(state_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
    end else if (en_i) begin
      state_q <= word[15:9];
    end
  end

  assign word_o = word;

endmodule
