# Passives crossing refused on the block benches

## What failed

The crossing that puts the passives against the transistors (ss with rscale and cscale at 0.85, ff with both at 1.15) could not be run as written. `signoff sim ... --corner ss --at rscale=0.85 --at cscale=0.85` stopped before any simulation with

```
SIGNOFF ERROR: the deck of bench clkbuf_tb never uses {rscale}, which this row or its corners set
```

and the same line for mux2_latched_tb and rz_flop_tb. Once the resistors of the toggle and latch benches followed rscale, sr_latch_tb was refused in the same way for cscale.

## Cause

signoff refuses a parameter that the deck itself never reads. clkbuf, mux2_latched and rz_flop contain no resistor, and neither do their benches, so rscale has nothing to act on there. The 300 ohm sources of toggle_gen_tb and the 200 ohm sources of sr_latch_tb were fixed values, although every resistor must scale by rscale. sr_latch_tb also had no wire load on tp and tn. Its cscale reached only the wire loads inside sr_latch and predriver, which are not in the deck text.

## Fix

The source resistors of toggle_gen_tb and sr_latch_tb are now `{300*rscale}` and `{200*rscale}`. The nets that the bench drives in place of the previous block carry that block's own output wire load, `cwire*wirescale*cscale` on rzp0 to rzn3 in toggle_gen_tb and on tp and tn in sr_latch_tb. The figures at tt, ss and ff moved by at most 0.02 ps.

For clkbuf_tb, mux2_latched_tb and rz_flop_tb the crossing is run with cscale alone (`--at cscale=0.85` at ss, `--at cscale=1.15` at ff). Because none of the three holds a resistor, that is the whole passive spread for them.
