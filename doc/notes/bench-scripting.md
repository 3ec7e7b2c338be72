# ngspice control-language traps in the benches

- `wrdata dc_$vy.txt` reads the variable `vy.txt`. The benches write files without an extension.
- Vectors made with `let` after an `op` are not visible after the next analysis, because each
  analysis opens a new plot. Values carried across analyses are kept in `set` variables.
- A command bench's output is read for `name = number` lines, so the measurement scripts print
  progress without an equals sign.
