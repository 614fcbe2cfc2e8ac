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

That is the 21 mV of the input pairs that the plan budgets, so 3 sigma is 65 to 70 mV. The larger gate load on the integrating nodes lowered the low-tap step, and c0p went from 0.29 fF to 0.31 fF to bring it back near 5 mV. The trim then reaches at least 15 steps either way at every level:

| Figure (mV) | tt | ss | ff |
|---|---|---|---|
| Trim step at VDD/2 | 4.98 | 5.63 | 4.98 |
| Trim step at the high tap | 8.14 | 8.50 | 8.26 |
| Trim step at the low tap | 4.92 | 5.45 | 5.10 |
| Reach above zero at VDD/2 (15 steps) | 74.7 | 84.4 | 74.7 |
| Reach above zero at the low tap | 73.8 | 81.7 | 76.5 |

Runs: cal_comparator_tb at tt, ss and ff under build/cal/cmp_final_{tt,ss,ff}, schematic. The slowest decision grew from 124 to 272 ps (VDD/2 at ss), well inside the strobe's eight word clocks. The ports, the strobe and the power are unchanged, and the cell draws no static current.

The offsets of the ten seeds with the new cell are in doc/zout.md and in the table of doc/calibration.md.
