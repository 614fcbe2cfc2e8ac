# Operating point lost with the stretched boost fronts

The first stretched fronts of boost_cell had a plain inverter for pull_hold behind the weak two-device pull-up of pull_delay. boost_tb then lost its operating point at tt: gmin and source stepping failed, the transient fallback stopped on a time step too small, and every node of the deck came out as nan. The cell alone converged only by source stepping. Replacing only the push fronts converged, replacing only the pull fronts did not, and .nodeset on every front net did not help.

We made pull_hold a NOR2 of pull_delay and tpush, the mirror of push_hold. The deck converges again by dynamic gmin stepping as before, and the extra input also clears the pull hold as soon as the push side turns on.
