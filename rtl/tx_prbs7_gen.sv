// PRBS7 (x^7 + x^6 + 1) generator, 16 bits a word clock, bit 0 first

module tx_prbs7_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  output logic [15:0] word_o
);

  logic [6:0]  state_q;
  logic [22:0] bits;

  // bits[6:0] are the last seven bits sent, oldest in bit 0
  always_comb begin
    bits[6:0] = state_q;
    for (int i = 0; i < 16; i++) begin
      bits[i + 7] = bits[i] ^ bits[i + 1];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
    end else if (en_i) begin
      state_q <= bits[22:16];
    end
  end

  assign word_o = bits[22:7];

endmodule
