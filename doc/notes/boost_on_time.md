# Boost swallowed by narrow toggles

In the lane the toggles are 43 to 47 ps wide at tt and 34 to 42 ps at ss instead of a UI. At ss txp showed no boost overshoot, and boost_tb with its stand-in pulses narrowed from 62.5 to 41 ps gave -1.46 dB at full code at ss, the same as code 0.

The cause is the shared front of boost_cell. push_front was an inverter with a 2-fin pull-down and pull_front0 one with a 1-fin pull-down, kept weak so the boost path would match the latch, and each drives 62 fins of NAND2 inputs. With a 34 ps toggle at ss push_front fell only to 0.28 V before the toggle ended, so the NAND2 stages behind it barely switched.

The fix holds each front on after its toggle. A slow copy of the toggle (push_delay, pull_delay, a weak two-device pull-up) keeps a hold net high, and the front is a NOR2 of the toggle and the hold, so the front is pulled down by the toggle on time and held down by the hold for the stretch. The hold must rise within the toggle, so its pull-up is 2+2 fins. The opposite toggle clears each hold (and pull_front1 directly), so on alternating bits the boost of one side hands over to the other instead of overlapping it. A run keeps the boost on for the toggle plus the stretch.

The first sizes held too long (84 ps on-time at tt, 94 ps at ss) and the clears were slow, so push and pull overlapped by 11 to 17 ps. The sizes in the schematic are the ones in doc/boost_codes.md.

In the ss lane with the new fronts (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic, tt codes), the toggles are 34 to 42 ps wide and the bit-4 switch gates now stay on for 41 to 79 ps. The pad still shows no boost at all, though: the differential pad never goes past 213 mV against a 199 mV run, the transition bit reads -3.6 dB against a run of four, and 5 of 128 bits are wrong (eye -13.5 mV). boost_tb gives 6.05 dB at ss with the same codes and the same 34 ps toggles, so the current itself is missing in the lane rather than the gating. The tt lane lost its boost in the same way with the swapping bias branches of boost_bias (doc/notes/lane_boost_after_bias_swap.md). Note that boost_tb, which solves an operating point before its transient, gets the full boost from the same boost_bias, while the lane starts from uic. The lane does not save veqp and veqn.
