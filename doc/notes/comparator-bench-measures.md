# Measures in the comparator bench

Results of `.meas` lines were not visible as vectors inside the `.control` block, so every derived figure failed. The measures are now `meas` commands inside the control block.

A control-block `meas` prints its result as `name = value`, which the signoff parser reads as a figure. Each `meas` line is redirected to /dev/null, and only the figures we mean are echoed. Note that `<` and `>` inside `let` are redirections as well, so comparisons use `lt` and `gt`.

A missing measure still leaves its vector undefined, so the `let` that uses it fails and the run is voided, which is what we want.

The `save` list that keeps the transient small also starves the later `.noise` run of its output node. The bench issues `save all` just before `noise`, where it costs nothing because the run has few points.
