# The model's agreement at ss_hot with the decks on the operating point

The model decks in `benches/model/` held node levels and currents typed from a tt operating point:
I_U = 9.6 uA, quad sources fed 2.83 and 1.17 I_U, drains at 1.00 V, SX at 0.642 V, the fold fed
1.6 I_U. At ss_hot the multiplier runs every current at about 0.83 of its tt value, so the decks
characterised the blocks 17 to 20% above their real currents there. Since the decks take their drive
from an operating point of the whole multiplier at the same corner (`measure.drive`), the
model_agreement row at ss_hot reads 0.41% of FS instead of 0.21%; tt, ss_cold and ff_cold read
0.058, 0.22 and 0.093% (`signoff run signoff/nowlan_quad.toml` of 2026-12-25, extracted signal
path). `signoff sim signoff/nowlan_quad.toml model --corner ss_hot --schematic` gives the same
0.411% with every cell from its schematic, so the layout is not the cause.

The difference is a gain error that grows linearly with X to 0.41% of FS at X = +-FS, with no
shape. Against the parameter files of the earlier run (`model/corners/ss_hot.toml` before and after
`make parameters`), the quad's slope factor rose by 0.35% and the lower pair's by 0.32%, the X and Y
diodes' by 0.13% and 0.20%. The model's small-signal gain goes as (n_DX / n_Q)(n_DY / n_L), which
fell by 0.33%; the transconductors, I_EE and the fold moved by less than 0.06%. The earlier figure
rested on fits at currents that the multiplier does not run at ss_hot, which happened to lean the
other way. The row keeps 0.09% of FS to its 0.5% limit. Which fit carries the gain error at ss_hot is
left to the trace by block that the line-cycle THD also needs (`doc/notes/linecycle-thd.md`).
