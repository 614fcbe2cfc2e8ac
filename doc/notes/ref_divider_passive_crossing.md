# Peak taps off their ratio at ss with the passives at 0.85

## What failed

ref_divider_tb at ss with rscale = cscale = 0.85 (run build/rd/b_sslow, schematic) read the high tap at 0.81652 of VDD and the low tap at 0.18222, 2.31 mV and 1.48 mV toward the middle. At ff with the passives at 1.15 the high tap sat 1.12 mV high (build/rd/b_ffhigh). A high tap 2.3 mV low lets the boost calibration stop about 0.1 dB short.

## Cause

The 16-fin header and 12-fin footer were about 0.5k each at tt, and the end resistors were 0.5k short to make up for them. The switches do not follow rscale, and at ss they rise to 0.77k and 0.68k while the string falls by 15%, so they took a larger share of the ladder.

## Fix

The header is now 96 fins and the footer 72, about 85 ohm each at tt, and the end resistors are 14.32k. The same seven runs (build/rd/k6_NAME) hold every tap within 0.40 mV of its ratio, worst at the high tap at ss low RC. The switches sit at the ends of the string, so the strobe kick on the taps moved by under 2 uV. The leakage with cal_en low rose to 33.5 nA at ff hot.
