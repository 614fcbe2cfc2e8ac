// 16:8 serialiser and word clock divider on ck2.
//
// wclk_o is ck2 divided by two, and the core launches one word on each of its
// rising edges. We capture the word one ck2 cycle later, on the ck2 edge at which
// the word clock falls, so the core has 500 ps and the word paths are ordinary
// single-cycle paths. This relies on the routed block giving the word clock its own
// tree. d_o then carries word[7:0] for one ck2 cycle and word[15:8] for the next,
// launched on the falling edge of ck2 for the 8:4 mux.

module ser16to8 (
  input  logic        ck2_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o,
  output logic        wclk_o
);

  logic        wclk_n_q;
  logic        high_q;
  logic        take_q;
  logic [15:0] word_q;
  logic [7:0]  half_d;
  logic [7:0]  d_q;

  // Word clock, held inverted. The kit's flops have only an inverted output, so the
  // gate after this one takes that output directly and no inverter adds to the word
  // clock's delay behind ck2.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wclk_n_q <= 1'b1;
    end else begin
      wclk_n_q <= ~wclk_n_q;
    end
  end

  // high_q always equals the word clock. The half-word select has only half a ck2 cycle,
  // so it gets its own lightly loaded copy instead of the wclk_o net. It is low in
  // the ck2 cycle after a capture, when the low half goes out.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      high_q <= 1'b0;
    end else begin
      high_q <= ~high_q;
    end
  end

  // take_q is a third copy of the word clock for the 16 capture enables. On the
  // divider they would load the word clock's own source and make it later still.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      take_q <= 1'b0;
    end else begin
      take_q <= ~take_q;
    end
  end

  // Word capture, one ck2 edge after the word clock rose. The first edge after
  // reset finds take_q low, so no word is taken before the first launch.
  always_ff @(posedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else if (take_q) begin
      word_q <= word_i;
    end
  end

  // Half-word select
  assign half_d = high_q ? word_q[15:8] : word_q[7:0];

  // Falling-edge launch
  always_ff @(negedge ck2_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q <= '0;
    end else begin
      d_q <= half_d;
    end
  end

  // The word clock leaves through a gate, so that the layout flow has a pin after the
  // divider flop to define it on that clock tree synthesis keeps. The word clock is low
  // in reset anyway.
  assign d_o    = d_q;
  assign wclk_o = ~wclk_n_q & rst_ni;

endmodule
