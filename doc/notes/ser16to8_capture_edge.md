# Capturing the word a full word clock late misses the latency budget

## What failed

The first plan captured each word on the rising word clock edge after the one that launched it. The launch of d on the falling edge of ck2 then comes another 250 ps later, so the word reaches d 1.25 ns after its launch edge plus the flop delay. The budget for capture and the 16:8 stage is 1.0 ns at the slow corner.

## Cause

The capture edge costs a full word clock period (1 ns), although the core output is settled well before that.

## Fix

ser16to8 captures the word on the ck2 rising edge half a word clock after the launch, which is the falling edge of wclk_o. The core still has one full ck2 cycle (500 ps) from the launch edge, and a static timing tool sees an ordinary single-cycle ck2 path. The low half leaves on the next falling ck2 edge, 750 ps after the launch edge.

The routed block later showed the cost of that choice. Its word clock passes a tree of four levels and reaches its flops about 320 ps after ck2 at the slow corner, so the half word clock left too little for the word paths (note Word capture of ser16to8 misses setup at slow in the routed block). ser16to8 therefore captures a full word clock after the launch after all. The lane's whole latency was 0.97 to 1.04 ns, so the extra 500 ps still leaves it well inside the row of 3.5 ns and the stretch goal of 2.5 ns, although the plan's share of 1.0 ns for capture and the 16:8 stage is exceeded.

On the treed block the half-word capture meets setup at slow on low-threshold cells, and ser16to8 captures on the ck2 edge at which the word clock falls once more (note Half-word capture on regular-threshold cells).
