# boost_bias_tb loses its operating point at ff with the larger base resistors

## What failed

With the 3.4k and 2.6k base resistors, boost_bias_tb at ff (`signoff sim signoff/toggletx.toml boost_bias_tb --corner ff`, run build/bb/new_ff, schematic) stopped before its transient. Dynamic gmin stepping, true gmin stepping and source stepping failed, with a singular matrix at the internal node of a code transmission gate (ncodep4_a_live_p), and the transient fallback ended on a time step too small. tt and ss ran.

## Cause

Newton starts from zero on every node. The bias nodes sit on diodes whose current now comes mostly from the code branches, and from zero this search failed at ff. The same deck with the 1.3k resistors converged, so the failure depends on the starting point rather than on the circuit.

## Fix

The deck now gives .nodeset values near their levels to the live and replica bias lines and to the four branch nodes (0.34 to 0.37 V). At ff dynamic gmin stepping then completes, and tt and ss give the same figures as without the start values to five digits (runs build/bb/ns_tt, ns_ss, ns_ff).
