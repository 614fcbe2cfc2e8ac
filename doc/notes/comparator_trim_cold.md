# Comparator trim step too small at ss and 0 °C

## What failed

With the 8-fin hold devices and c0n 0.7 fF, c0p 0.31 fF, cal_comparator_tb at the crossed corner ss at 0 °C (`--corner ss --at temp=0`) gave a trim step of 4.28 mV at VDD/2 and 4.04 mV at the low tap (run build/crossed/cal_comparator_tb_sscold, first attempt, schematic). Fifteen codes then reach 64 and 61 mV, short of 3 sigma of the offset (65 to 70 mV) and below the 4.2 mV a step that doc/notes/trim_range_three_sigma.md asks for. The locked corners gave 4.92 mV and more.

## Cause

A trim capacitor moves the crossing time of its integrating node, which the input pair sees as ΔC/C times its I/gm. Cold at ss the input pairs have their lowest overdrive, so I/gm and with it the step are smallest there. Raising the trim units alone barely helps, because the trim capacitors are already most of each node: c0n from 0.7 to 0.78 fF moved the mid step at ss and 0 °C from 4.28 to only 4.34 mV (build/x/cmp_c0_sscold).

## Fix

We raised I/gm and cut the fixed capacitance beside the trim (one change at a time at ss and 0 °C, mid and low steps, runs under build/x/c0):

| Change | Mid step (mV) | Low step (mV) |
|---|---|---|
| c0n 0.78 fF, c0p 0.35 fF | 4.34 | 4.34 |
| and Cint_dn_p, Cint_dn_n (0.5 fF) removed | 4.51 | 4.34 |
| or the NMOS input pair at 6 fins instead of 8 | 4.57 | 4.34 |
| Cint_dn removed, 6-fin NMOS pair, c0p 0.37 fF | 4.75 | 4.45 |
| and Cint_dp_p, Cint_dp_n at 6 fF instead of 7.7 fF | 4.75 | 5.04 |

The cell now has no Cint_dn, a 6-fin NMOS pair, c0n 0.78 fF, c0p 0.33 fF and 6 fF of Cint_dp. The smaller pair gives more offset to no device, because the 15 mV sigma is the same at every fin count. The price is a larger step at the hot corners, up to about 10 mV at the high tap, which leaves up to 10 mV of residual offset after the high trim against the 23 mV between 7 dB and 6 dB of boost. The figures of the cell as built are in doc/calibration.md.

The first run of cal_comparator_tb at tt on the resized cell failed with "Transient op failed, timestep too small" at its first bisection step, where the input difference is exactly zero, as the tables' deck had at ff (doc/notes/zout_comparator_deck_op.md). The bench's window now runs from -120 to +120.1 mV as well.
