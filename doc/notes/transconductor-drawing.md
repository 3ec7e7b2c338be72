# Drawing the transconductors: latch-up taps, capacitor clearance and the follower source

The first drawing of gmx failed DRC on four rules (`signoff run signoff/gmx.toml --only drc`,
2026-12-25):

| Rule | Cause | Fix |
|---|---|---|
| LU.3, P diffusion within 15 um of an N tap | each follower (two fingers of 20 um) had one n-tap, 17.5 um from its far edge | an n-tap on either side of each follower |
| LU.2, N diffusion within 15 um of a P tap | the shunt and its copy sat side by side between two p-taps 41 um apart | a p-tap between the shunt and its copy |
| capm.11 and capm.2b_a | a trunk ran 1.2 um from a compensation capacitor's bottom plate, against 1.34 um | trunks keep 1.5 um off each bottom plate |
| nwell.4 and diff/tap.17 | the N side's cascode wells were not drawn, because the list of wells took the P side's names twice | the wells are listed by name |

Two faults of the first drawings then showed in the extraction of SP and SN
(`signoff extract signoff/gmx.toml gmx`, 2026-12-25):

- The follower's n-taps ran the whole height of their row, which the 30 um shunts set, so each
  follower well was 30 um tall instead of 21 um, and SP had 94 fF to VSS. The taps now take the
  follower's height, and SP has 60 fF to VSS.
- With the R_DEG string under the mirrors, the SP trunk ran about 230 um down the cell to reach it,
  and both cascode rows of the unit array had a SP track across the array: SP had 124 fF in all.
  The resistor band now sits above the unit array, and both cascode rows rise into one channel,
  the lower row shifted by 1.2 um so that no two stripes meet. SP has 105 fF in all.
