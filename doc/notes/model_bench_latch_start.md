# Pads held high at the start of a seed's deck

## What failed

The first deck of seed01 at tt sent 48 bits of PRBS7 after a lead of zeros and found 10 of 53 bits wrong at the pad. The pad sat at +200 mV through the whole lead and only followed the data after the first transition, while the nominal deck had come up at -200 mV.

## Cause

The toggling serialiser only moves the SR latch on a transition. The latch powers up from zero in either state (the seed's threshold offsets tip it), and a run of zeros never produces T_N, so nothing puts the pads in the zero state before the pattern.

## Fix

The preamble on d[7:0] carries a single one in the ck2 cycle before the pattern. Its T_P and T_N set the latch to zero whatever its start-up state. The pulse decks look for the crossings of their isolated ones only from 8 UI after the pattern starts, so the preamble's own crossings are never taken for a pattern bit. The lane does not need this, because its words start with a transition long before the checked window.
