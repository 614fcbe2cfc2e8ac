# Boost cell, bias and fixed bcal codes

Each pad has one boost_cell, which switches a push current from a PMOS source or a pull current from an NMOS sink onto the pad for the transition bit. The same toggles that set the SR latch drive it. On the P pad tpush is tp and tpull is tn, and on the N pad they are swapped, so a rising edge pushes the P pad up and pulls the N pad down. The cell has 31 binary-weighted units in five bits (b0 to b4), and every bit has its own gating and taper. Each unit is a push source of 128 rvt fins in series with a 48-fin slvt switch, and a pull sink of 96 rvt fins in series with a 32-fin slvt switch. The sources sit at the rails and the switches at the pad.

At full code the transition bit must reach 2.24a (7 dB) with a = 100 mV, so the boost adds 1.24a across the 25 ohm of driver and receiver in parallel. That is about 5 mA per pad. At the transition peak (0.57 V on a rising P pad) the push source and switch have only about 0.13 V between them, so the sources are very wide and run at low overdrive, and the switches drop about 40 mV. Even so a unit delivers only about 70% of what it carries in saturation.

## Gating and delay

The push path is a NAND2 of tpush and b[i] followed by two inverters, and the pull path a NAND2 and one inverter. The stage counts differ by one, so the pull NAND2 is given a weak stack and its inverter a small pull-up to bring the two paths together. Every input device of the NAND2 gates is one fin a unit, so each toggle input loads the toggle generator with 62 fins. At tt the current reaches 50% of full scale about 29 ps after the toggle crosses VDD/2 on the push side and 27 ps on the pull side. That is within 5 ps of the 25 ps estimated for the main path through the SR latch, predriver and driver segment. The main path should be checked against these figures when its blocks exist.

## Bias

boost_bias holds a 1/16 replica of the full-scale source and switch on each side, diode-connected. Its current is set by a resistor DAC, a 1.3 kohm base resistor and five binary branches built on a 15 kohm unit, each with its own switch. The push DAC pulls current from veqp to vss through NMOS switches. The pull DAC feeds veqn from vdd through PMOS switches, so bcal_n is inverted in the cell. Both DACs span about 0.9 to 2.4 times the ideal replica current of 310 uA at tt, in steps near 5% of it (about 0.13 dB of boost at full code). The range is this wide because the replica runs in saturation while the pad units run near triode, and at ss that gap grows.

veqp is decoupled to vdd and veqn to vss with 5 pF each (scaled by cscale). At full code the ripple over the bench pattern is about 6 mV on veqp and 4 mV on veqn.

| Port | Direction | Use |
|---|---|---|
| bcalp0..bcalp4 | in | push replica current, code 0 lowest |
| bcaln0..bcaln4 | in | pull replica current, code 0 lowest |
| veqp | out | push source gate bias, about 0.34 V at tt |
| veqn | out | pull sink gate bias, about 0.36 V at tt |

## Fixed codes

Until the calibration logic exists, the lane uses fixed bcal codes. We chose them at tt with benches/boost_sweep.py, which bisects bcal_p on the push boost of the P pad and bcal_n on its pull boost (each single-ended against the receiver common node) toward 7 dB. The script then runs the chosen codes at every corner and rewrites the table below. It calls the registered boost_tb bench through signoff, as follows:

    python3 benches/boost_sweep.py
    python3 benches/boost_sweep.py --codes 11 11

The bench drives tp and tn through inverter stand-ins of the toggle generator output in the pattern 0000 1111 0101 0011. Each pad carries cpad and 50 ohm to a common receiver node held by 10 pF. The driver is a stand-in of 50 ohm to a source that swings VDD/2 ± 2a, switching 30 ps after the toggle input edge. Boost is read at the UI centre as the transition bit against the last bit of a run of four, in the second pattern period. boost_full_db is the differential rising case and boost_full_fall_db the falling one. The delays run from the toggle crossing VDD/2 to the boost current crossing 2.48 mA. The replica currents are taken before the first toggle.

<!-- results begin -->

bcal_p = 11, bcal_n = 11

| Corner | boost_code0_db | boost_full_db | boost_full_fall_db | push_full_db | pull_full_db | push_delay_ps | pull_delay_ps | replica_push_ua | replica_pull_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.15 | 6.99 | 6.98 | 6.94 | 7.03 | 29.5 | 27.3 | 469.7 | 449.6 |
| ss | -0.15 | 4.93 | 4.92 | 4.46 | 5.35 | 40.8 | 37.7 | 391.3 | 353.1 |
| ff | -0.16 | 8.04 | 8.02 | 7.99 | 8.07 | 22.6 | 20.1 | 598.1 | 589.1 |

<!-- results end -->

With the tt codes the slow corner falls well short of 7 dB. Part of this is real, because the replica current and the pad current per replica current both drop at ss. The other part comes from the bench. The stand-in driver switches 25 ps after the toggle at every corner, but at ss the boost path takes 41 ps, so the boost current is still rising at the UI centre. At ss with bcal codes 31 and 31 the bench reads 5.5 dB (4.2 mA at the UI centre), and the push current settles at 5.4 mA about 25 ps later, which is about 7 dB. The real main path slows at ss as well, so the ss row should be rerun with the real driver before it is trusted. The fixed codes are only meant for early lanes at tt, and the calibration loop must trim bcal at each corner.

## Known limits

- At code 0 the transition bit is 0.15 dB below the settled level at the UI centre. Most of this comes from the stand-in driver edge settling into cpad and the drain capacitance of the boost switches, and the real driver will change it.
- The 62 fins on each toggle input slow the falling edge of the toggle stand-in, so tp is about 69 ps wide at the cell instead of 62.5 ps. The boost current follows that width and overlaps the next bit by about 8 ps. The toggle generator output should be checked with this load.
- The turn-off of the push switch is about 4 ps later than the pull switch at tt.
