# Design notes

Failures met while designing, each with its cause and the fix now in the sources. Figures name the run that made them.

## Benches

- **Steady-current search read node voltages instead of its own values.** The first trim deck kept its search state in vectors named `atest` and `supply`, which are also node names. After each `ac` the analysis plot answered first, so the gate voltage read back as the node's AC value and the scan never moved. Cause: ngspice looks a name up in the current plot before the constants plot. Fix: the search vectors have names that no node has, and all of them are made before the first analysis.
- **Search vectors vanished after the first analysis.** A vector made with `let` after an analysis belongs to that analysis's plot and is gone at the next `ac`. Fix: every vector of the search is made before the first `op`, in the constants plot.
