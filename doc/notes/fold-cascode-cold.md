# Quad drain cascode near its edge at ss_cold, full scale

`make crossings` showed the quad drain cascode MCP of the out cell with 39 mV across it at
ss_cold in the core, levels and out testbench. An operating point of the whole multiplier at
ss_cold (4.5 V, -40 C, resistors high) with X = Y = +FS gives the same: the heavy fold carries
about 22 uA, its degeneration RMP1 drops 0.90 V, the mirror MMP1 1.34 V and the stacked cascode
diode MKP1 1.24 V, so FP sits at 1.02 V and MCP has 48 mV from FP to DP (dc run deck of
`signoff run signoff/nowlan_quad.toml`, extracted core, 2026-12-25). The quad below it keeps
0.29 V, and every row is met at ss_cold (gain error -2.63%, nonlinearity 0.18% of FS, supply
shift 0.33% of FS).

One try on the extracted core, with RMP* and RMN* at 3/4 length (L = 272 um) and the cascodes
MKP*, MKN* at twice the width (W = 200 um, nf = 8):

| Figure | As drawn | Try |
|---|---|---|
| MCP, FP to DP at ss_cold, X = Y = +FS | 48 mV | 260 mV |
| gain error at ss_cold | -2.63% | -2.56% |
| supply shift at ss_cold | 0.330% of FS | 0.226% of FS |
| feedthrough, 3 sigma of 30 samples at tt | -2.63% of FS | -2.78% of FS |

The try gives the cascode back its headroom but spends half of the feedthrough margin, the row
with the least margin, through the less degenerated fold mirrors. It is not kept. The way out
that costs no offset is a cascode bias for MKP* and MKN* from a separate branch instead of the
stacked diode.

Fix: the fold cascodes now take their gate from PK, a branch of their own in the out cell (one
unit through four RMP lengths and two PMOS diodes at a tenth of the fold's density), and each fold
mirror device takes its gate from the fold input. MCP keeps 1.09 V at ss_cold with X = Y = +FS,
and the gain error at ss_cold is -1.39% (`signoff run signoff/nowlan_quad.toml` of 2026-12-25,
extracted core, after the supply allocation of `doc/design.md`).
