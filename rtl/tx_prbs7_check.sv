// PRBS7 checker on the loopback word.
//
// The first word after the checker is enabled seeds the expected sequence with its
// last seven bits. From then on the expected bits run free, so one wrong bit counts
// once and does not disturb the bits after it. The count saturates and is cleared
// by clear_i.

module tx_prbs7_check
  import tx_digital_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  input  logic        clear_i,
  input  logic [15:0] word_i,
  output logic [15:0] errors_o
);

  logic [6:0]  state_q;
  logic        seeded_q;
  logic [15:0] errors_q;
  logic [15:0] expected;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;

  assign expected = prbs7_next(state_q);

  // Bit errors of this word
  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      word_errors = word_errors + 5'(expected[i] ^ word_i[i]);
    end
  end

  assign errors_sum = {1'b0, errors_q} + 17'(word_errors);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= '0;
      seeded_q <= 1'b0;
    end else if (!en_i) begin
      seeded_q <= 1'b0;
    end else if (!seeded_q) begin
      state_q  <= word_i[15:9];
      seeded_q <= 1'b1;
    end else begin
      state_q <= expected[15:9];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q <= '0;
    end else if (clear_i) begin
      errors_q <= '0;
    end else if (en_i && seeded_q) begin
      errors_q <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
    end
  end

  assign errors_o = errors_q;

endmodule
