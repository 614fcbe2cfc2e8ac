// 16:8 serialiser and word clock divider on ck2.
//
// wclk_o is ck2 divided by two, and the core launches one word on each of its
// rising edges. We capture the word a full word clock later, on the ck2 edge at
// which wclk_o rises again, because in the routed block the word clock reaches
// its flops some 320 ps after ck2 at the slow corner and half a word clock left
// the word paths too little time. d_o then carries word[7:0] for one ck2 cycle
// and word[15:8] for the next, launched on the falling edge of ck2 for the 8:4
// mux.

module ser16to8 (
  input  logic        ck2_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o,
  output logic        wclk_o
);

  logic        wclk_q;
  logic        high_q;
  logic        armed_q;
  logic [15:0] word_q;
  logic [7:0]  half_d;
  logic [7:0]  d_q;

  // Word clock
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wclk_q <= 1'b0;
    end else begin
      wclk_q <= ~wclk_q;
    end
  end

  // high_q always equals wclk_q. The half-word select has only half a ck2 cycle,
  // so it gets its own lightly loaded copy instead of the wclk_o net. It is high
  // in the ck2 cycle after a capture, when the low half goes out.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      high_q <= 1'b0;
    end else begin
      high_q <= ~high_q;
    end
  end

  // The first capture edge after reset follows no launch, so capture waits for
  // the first rise of the word clock.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      armed_q <= 1'b0;
    end else if (high_q) begin
      armed_q <= 1'b1;
    end
  end

  // Word capture, two ck2 edges after the word clock rose
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else if (!high_q && armed_q) begin
      word_q <= word_i;
    end
  end

  // Half-word select
  assign half_d = high_q ? word_q[7:0] : word_q[15:8];

  // Falling-edge launch
  always_ff @(negedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q <= '0;
    end else begin
      d_q <= half_d;
    end
  end

  // The word clock leaves through a gate, so that the layout flow has a pin after the
  // divider flop to define it on that clock tree synthesis keeps. wclk_q is low in reset
  // anyway.
  assign d_o    = d_q;
  assign wclk_o = wclk_q & rst_ni;

endmodule
