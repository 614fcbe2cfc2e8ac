# Comparator offset beyond the trim range

## What failed

On its first seed at tt (seed01, rextdev 0) the zout bench found the mid trim step expired after 200 strobes. The sequencer stopped in the error state, the driver kept its reset codes 64/64, and both pads read 64.7 ohm high and 63.9 ohm low against 45 to 55 ohm. The run is build/zout/one/seed01, the bench's own steps on one seed, schematic netlists.

The input-referred offset of cal_comparator at the mid tap and trim 16 came out at 105 mV for that seed, while the trim cancelled from -60 mV to +56 mV. Over the ten seeds at tt the mid-tap offsets were 105.2, 35.4, -72.9, 21.8, -15.2, 71.5, -99.1, 96.3 mV and below -120 mV twice, so seven of ten expired (run build/zout/cmp). At ss seed01 (62.1 mV) and seed06 (79.0 mV) expired, and the driver stayed at 64/64, which is 76.2 ohm at ss.

## Cause

With the offsets of seed01 kept only on the four input devices the offset was 14.8 mV, and with every device but those four it was 91.6 mV, so the offset came from behind the input pairs.

We then gave each device alone +15 mV and bisected the mid-tap offset (tt, nominal otherwise, run build/x/sens). The PMOS pair of the latch dominated:

| Device | Offset for +15 mV on it (mV) |
|---|---|
| Nl_up_p, Nl_up_n (latch pull-ups, 2 fins) | +96.1, -94.1 |
| Nn_inp, Nn_inn (NMOS input pair) | +14.8, -15.2 |
| Nhold_p_n, Nhold_n_n (hold devices on the NMOS stage, 2 fins) | -14.1, +13.3 |
| Nhold_p_p, Nhold_n_p (hold devices on the PMOS stage, 2 fins) | -5.5, +5.1 |
| every other device | under 1.2 |

Summed over all devices that is 138 mV rms. The cross-coupled pull-ups turn on with the latch tail at the strobe, with their gates at 0 V and their full overdrive, while each output is held down by a stack of two 2-fin NMOS in series. That stack is weaker than a pull-up, so both outputs rise part of the way before either input stage has let go, and the race is decided by the pull-ups' mismatch. Seen from the input the latch had a gain below one.

## Fix

The four hold devices went from 2 to 8 fins each. The outputs now stay near ground until one stage's integrating node has fallen to the hold device's threshold, and by then that stage has amplified the input. With the same one-device sweep (run build/x/sens, h8all_tt) at the mid tap, the high tap and the low tap:

| Device | Mid (mV) | High (mV) | Low (mV) |
|---|---|---|---|
| Nn_inp, Nn_inn | ±14.8 | ±14.8 | 0 |
| Np_inp, Np_inn | 0 | 0 | -14.8, +15.6 |
| Nl_up_p, Nl_up_n | +1.6, -2.3 | +3.1, -3.9 | +3.1, -2.3 |
| Nhold_p_n, Nhold_n_n | -2.3, +2.3 | -3.9, +3.1 | 0, +0.8 |
| Ndpb_p_down, Ndpb_n_down | 0 | 0 | -4.7, +5.5 |
| Sum over all devices, rms | 21.6 | 22.2 | 23.2 |

That is the 21 mV of the input pairs that the plan budgets, so 3 sigma is 65 to 70 mV. The larger gate load on the integrating nodes lowered the low-tap step, and c0p went from 0.29 fF to 0.31 fF to bring it back near 5 mV. With that cell (steps of 4.98, 8.14 and 4.92 mV at tt) the zout bench met output_impedance at tt and ff with rextdev +1% and at ss and ff with -1%, every seed reaching ready, from 48.03 to 51.23 ohm (runs build/zout/tt_p1, ss_m1, ff_p1 and ff_m1, schematic, about 335 to 432 CPU s each). The crossed corner ss at 0 °C then showed a trim step of 4.28 mV at VDD/2 and 4.04 mV at the low tap, too small for 3 sigma, and the cell was resized again (doc/notes/comparator_trim_cold.md): a 6-fin NMOS input pair, no Cint_dn, c0n 0.78 fF, c0p 0.33 fF and 6 fF of Cint_dp, with the 8-fin holds kept.

## Results

The cell as built, over the ten seeds at tt at all three levels (trim 16, run build/cal/seeds/tt, schematic):

| Level | rms over the seeds (mV) | Largest (mV) | Codes it needs | Trim steps over the seeds (mV) |
|---|---|---|---|---|
| VDD/2 | 25.3 | 66.3 (seed06) | 11.8 | 4.69 to 5.92 |
| High tap | 28.1 | 69.6 (seed06) | 6.7 | 9.61 to 10.90 |
| Low tap | 28.3 | 45.7 (seed04) | 7.7 | 5.28 to 6.45 |

Every seed lies inside the trim at every level with at least 3 codes to spare, where seven of ten lay outside before. The one-device sweep on the cell as built gives 21.6, 22.9 and 22.7 mV rms at the three levels (tt, run build/x/sens/final_tt), still the input pairs and little else. Ten seeds estimate a sigma only to about ±25%, and their rms lies above the sweep. At 25.3 mV, 3 sigma at VDD/2 is 76 mV, against 80 mV of reach at tt (15 steps of 5.3 mV) and 71 mV at ss and 0 °C. The figures of each corner are in doc/calibration.md, and the zout runs on this cell are in doc/zout.md. The ports, the strobe and the power are unchanged, and the cell draws no static current.
