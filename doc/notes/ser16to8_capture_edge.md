# Capturing the word a full word clock late misses the latency budget

## What failed

The first plan captured each word on the rising word clock edge after the one that launched it. The launch of d on the falling edge of ck2 then comes another 250 ps later, so the word reaches d 1.25 ns after its launch edge plus the flop delay. The budget for capture and the 16:8 stage is 1.0 ns at the slow corner.

## Cause

The capture edge costs a full word clock period (1 ns), although the core output is settled well before that.

## Fix

ser16to8 captures the word on the ck2 rising edge half a word clock after the launch, which is the falling edge of wclk_o. The core still has one full ck2 cycle (500 ps) from the launch edge, and a static timing tool sees an ordinary single-cycle ck2 path. The low half leaves on the next falling ck2 edge, 750 ps after the launch edge.
