# Passives crossing refused on the calibration benches

## What failed

The crossings with the passives against the transistors (`--corner ss --at rscale=0.85 --at cscale=0.85` and `--corner ff --at rscale=1.15 --at cscale=1.15`) stopped before any simulation on ref_divider_tb with

```
SIGNOFF ERROR: the deck of bench ref_divider_tb never uses {cscale}, which this row or its corners set
```

zcal_replica_tb read neither rscale nor cscale, and cal_comparator_tb reads cscale only. Runs: build/crossed/ref_divider_tb_sslowrc and ref_divider_tb_ffhighrc (first attempt).

## Cause

signoff refuses a parameter that the deck itself never reads, and the resistors and capacitors of these blocks sit inside the cells. The benches also drove some logic inputs straight from a source: the code bits of zcal_replica_tb had no source impedance and no wire, and cal_en and the strobe of ref_divider_tb had a fixed 1k and no wire.

## Fix

The bit sources of zcal_replica_tb now drive c0 to c6 through `{1k*rscale}` with `cwire*wirescale*cscale` on each, and cal_en and the strobe of ref_divider_tb have `{1k*rscale}` and the same wire. Both benches were run again at tt, ss and ff with these changes (doc/crossed_corners.md). cal_comparator_tb holds no resistor of the slice (its 13k and 0.5 pF stand for a tap of ref_divider), and it feeds the calibration tables, so it was left as it is and its passive crossings set cscale alone, as clkbuf's did.
