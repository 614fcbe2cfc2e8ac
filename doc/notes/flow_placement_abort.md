# Timing-driven placement aborts on tx_digital

## What failed

The first runs of the flow on tx_digital stopped in global placement (3_3_place_gp) with an assertion in OpenSTA, `RequiredCmp::requiredsSave`, reached from the resizer's slack estimate (`Rebuffer::fullyRebuffer`) that timing-driven placement calls between its iterations. The process died on signal 6, so no placement was written.

## Cause

The assertion is an out-of-bounds index into the required times of a vertex. It is reported upstream as an open OpenSTA issue, "out-of-bounds std::vector<Delay> access in RequiredCmp::requiredsSave during timing-driven global placement" (The-OpenROAD-Project/OpenSTA #398), on a different kit and design, so it is not caused by our constraints. We did not trace it further.

## Fix

flow/config.mk sets `GPL_TIMING_DRIVEN = 0`. Placement is then driven by wire length and routability only, and the resizer repairs timing after placement and after the clock tree as before. The block is small, so the loss of timing-driven placement is recovered by those repairs.
