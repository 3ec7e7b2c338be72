# First extraction of the drawn output stage

The first match of `layout/out.tcl` against the schematic (`signoff extract signoff/out.toml out`)
found EK, KM and PK of the PK branch in one net, KUM on VDD, and the drains of MCP and MCN open.
Each well of the PK branch had its lane tie the tap ring on both sides, so the lane reached over
its neighbours' stripes on the same line. The fold input lanes ran over the quad drain cascodes'
drain stripes without a via.

Fix: each well of the PK branch names the side where its lane ties the ring, and VSS ties both
sides of the NMOS ring on a lane of its own above the others. The fold input lanes take the drain
stripes of MCP and MCN by via1. The next extraction matched, 40 devices and 9 ports, and
`signoff run signoff/out.toml` of 2026-12-25 ended in SIGNOFF PASS.
