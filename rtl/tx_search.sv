// Lock and time-out tracking of one up/down search.
//
// Each decision asks the code to go up or down by one. We count the changes of
// direction and call the step locked on the third one, which leaves the code on
// one of the two codes that straddle the target. A step that has not locked after
// limit_i decisions has expired, for example when the code sits at its end.

module tx_search
  import tx_digital_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,
  input  logic       decide_i,
  input  logic       up_i,
  input  logic [7:0] limit_i,
  output logic       move_o,
  output logic       locked_o,
  output logic       expired_o
);

  logic       started_q;
  logic       last_up_q;
  logic [1:0] turns_q;
  logic [8:0] strobes_q;
  logic [8:0] strobes_next;
  logic       turn;

  assign turn         = started_q && (up_i != last_up_q);
  assign strobes_next = strobes_q + 9'd1;

  assign locked_o  = decide_i && turn && (turns_q == 2'(LockTurns - 1));
  assign expired_o = decide_i && !locked_o && (strobes_next >= {1'b0, limit_i});
  assign move_o    = decide_i && !locked_o && !expired_o;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      started_q <= 1'b0;
      last_up_q <= 1'b0;
      turns_q   <= '0;
      strobes_q <= '0;
    end else if (clear_i) begin
      started_q <= 1'b0;
      last_up_q <= 1'b0;
      turns_q   <= '0;
      strobes_q <= '0;
    end else if (decide_i) begin
      started_q <= 1'b1;
      last_up_q <= up_i;
      if (turn) begin
        turns_q <= turns_q + 2'd1;
      end
      if (!strobes_q[8]) begin
        strobes_q <= strobes_next;
      end
    end
  end

endmodule
