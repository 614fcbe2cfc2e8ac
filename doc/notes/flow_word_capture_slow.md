# Word capture of ser16to8 misses setup at slow in the routed block

## What failed

In the routed tx_digital, the 16 word_q flops of ser16to8 miss setup at the slow corner. The worst path runs from word_i to word_q and misses by 117 ps, and the worst path inside the block, from the PRBS7 generator's state through its next-word XORs and the word mux to word_q, misses by 35 ps (flow bench on low-threshold cells, the run of the results in the flow document). Every other path meets setup at slow, every path meets at fast, and hold is positive at both corners. On the kit's regular-threshold cells the same paths miss by 324 ps.

## Cause

word_q takes the word on the ck2 edge half a word clock after the word-clock edge that launched it (see Capturing the word a full word clock late misses the latency budget). A path from the word clock to word_q therefore has one ck2 cycle, 500 ps, counted from the word clock as it arrives at the launching flop or at wclk_o, and the word clock arrives late. At slow it passes the ck2 tree, the divider flop, a buffer, a four-level tree for its 215 flops and the inverters at the leaves, and reaches its flops 320 ps after ck2 enters the block and wclk_o about 350 ps after. ck2 reaches word_q after about 50 ps. For the internal path, the launching flop's clock-to-output, the XORs, the word mux and the setup time do not fit in the 230 ps that are left. For word_i, the 200 ps that the constraints give the core outside the block already take almost all of it.

The lane does not show it, because its word clock has no tree. There one kit flop drives the whole net, 234 ps behind ck2 at ss, and the words come from latches in the bench.

## Fix

ser16to8 now captures the word a full word clock after its launch, on the ck2 edge at which the word clock rises again, and the half-word select follows, so word[7:0] still leaves first. The word paths get 1,000 ps instead of 500 ps, and the latency grows by one ck2 cycle. A flop holds off the first capture after reset until the word clock has risen once, because that edge follows no launch and would pass the core's word from before the reset. The Icarus bench of ser16to8 checks the new order on the RTL and on the synthesised netlist (low half 1,250 ps and high half 1,750 ps after the launch edge).

The word clock later got its own tree (note Word clock without a tree in the routed block), and ser16to8 went back to the half-word capture on that block once its enables and divider were off the word clock's source path and the PRBS7 generator's word came from flops (notes Capture enables on the word clock's divider and Next-word XORs in front of the half-word capture).
