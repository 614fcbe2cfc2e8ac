# Bisection in an ngspice control block

Three things broke the comparator bench's first bisection. A vector created with `let` after an analysis belongs to that analysis's plot and is gone once the next one runs, so every vector the loop keeps must be created before the first analysis. A `continue` inside an `if` in a nested `foreach` ended the outer loop, so the edge levels have a loop of their own. And `meas` in a control block prints `name = value` lines, which signoff reads as figures, so the decision is taken from the last point of the vector instead.

`alterparam` with `reset` reloads the models on every step (3 s each), which made 99 steps cost 5 minutes. The bench now changes its inputs with `alter` on sources whose levels are computed in behavioural sources from `v(vdd)`, and the 99 steps take about a minute at tt.
