# Word launch timing in the lane bench

The first lane at ss failed with 35 pad errors while tt and ff were clean. The RZ flops and the toggle path reproduced q exactly, but q itself disagreed with the sent words. The bench changed the launch flops' inputs 250 ps after a ck2 rising edge, on the assumption that the word clock rises with ck2. It does not: wclk comes from a kit flip-flop that drives the launch flops and ser16to8 itself, and lags ck2 by about 160 ps at tt and 234 ps at ss. At ss the inputs moved only 16 ps after the launching edge, a hold race in the launch flops.

The bench now changes the words 700 ps after the ck2 edge that starts the divider, which is halfway between two wclk edges for any lag up to 450 ps. The latency figure is unchanged in meaning, because it is taken from the wclk edge that the simulation shows.
