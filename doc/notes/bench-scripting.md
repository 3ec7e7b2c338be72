# ngspice control-language traps in the benches

- `wrdata dc_$vy.txt` reads the variable `vy.txt`. The benches write files without an extension.
- Vectors made with `let` after an `op` are not visible after the next analysis, because each
  analysis opens a new plot. Values carried across analyses are kept in `set` variables.
- A vector named like a node is read as that node's voltage once a later analysis has made its
  plot: the out bench's R_L reference, `let rl` after an `op`, came back after the `tran` as the
  node rl, so the bench printed that voltage in place of R_L. It now reads the reference from the
  transient itself.
- A command bench's output is read for `name = number` lines, so the measurement scripts print
  progress without an equals sign.
- A sweep whose stop is computed in the deck can lose its last point: `set` keeps six digits, so
  ten steps of span / 10 end a hair past +span and ngspice drops that point. The divider decks
  stop half a step past the end instead. The divider post caught it on its first run ("X does not
  span"), and the bench then judged nothing.
- Under the sign-off's ngbehavior=hsa every point of a DC sweep fails Newton and falls back to gmin
  stepping, with the schematic core too, and a smaller step or looser tolerances do not change that.
  `option itl2=12 noopiter` sends each point to gmin stepping sooner, which takes the sweep decks to
  under half their time with the same figures (the first divider sweeps took 18 s each, which put
  the clean-clone CI at 15.4 minutes).
- The divider's X sweeps at 11 points read the nonlinearity about 14% lower than at 21 points
  (0.54% against 0.62% of FS at Z = 0.4 V, tt), so they keep 21 points.

## A DC sweep under HSPICE compatibility solves every point from scratch

Under ngbehavior=hsa a DC sweep does not start Newton from the previous point. Two ideal resistors
swept with `noopiter` took 25 iterations a point of gmin stepping (2 in the default mode), and the
whole multiplier about 560 a point. The sweeps are therefore as slow as one operating point a
point, and the time goes into device evaluation; fewer devices help where solver options do not
(`doc/notes/extraction-fingers.md`).

## Zero-volt probes on bias pins stall the operating point

The first operating point of `measure.drive` put a zero-volt source in series with every pin of
every instance of the top cell, 92 of them. Dynamic gmin stepping then failed and true gmin
stepping took 4 minutes at tt, against 2 s with no probes (2026-12-25, hsa, extracted core). With
probes on the signal pins alone (no VDD, VSS, PB, PC, PBZ, NC, EN, VREF, Z, INP or INN) it takes 2
s again, and no bench needs the currents of those pins. `measure.drive` leaves them unprobed.
