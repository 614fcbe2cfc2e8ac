# Toggle start depending on the NAND4 input position

## What failed

With a single NMOS stack in the NAND4 (rvt, NAND4 of 32 NMOS and 16 PMOS fins), toggle_gen_tb at tt gave a rail-to-toggle delay of 25.4 ps for flop 0 and 28.1, 30.8 and 32.2 ps for flops 1, 2 and 3. That is 7 ps of data-dependent jitter on every edge of the pad, against a toggle width spread of under 5 ps in the architecture's jitter budget.

## Cause

Between toggles all four NAND2 outputs are high, so the stack is on and its nodes sit at ground. When the NAND2 at the top of the stack falls, the rising toggle charges only its own node. When the bottom one falls, the three devices above it are still on and the toggle must also charge the three stack nodes, which carry the drain and source capacitance of 32-fin devices.

## Fix

The pull-down is split into two stacks of half the width with the inputs in opposite order (forward 0, 1, 2, 3 from the output and reverse 3, 2, 1, 0). Every input then has three stack nodes above it in total. The spread of the delay over k dropped to 0.8 ps at tt with the same total pull-down strength and input capacitance.
