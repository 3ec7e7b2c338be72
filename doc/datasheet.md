# nowlan_quad datasheet

nowlan_quad multiplies two differential voltages and delivers
V(OUTP) - V(OUTN) = 1.2 * Vx * Vy / Vref, with Vx = V(XP) - V(XN) and Vy = V(YP) - V(YN). You
supply a 1.2 V reference on VREF, so full scale is +-1 V on each input and +-1 V at the output.
The gain is set by resistor and mirror ratios, so it needs no trim.

Each figure below names its source: schematic (leaf cells netlisted by xschem, with estimated
wiring and well-junction loads), extracted (drawn core) or model. The drawn core and the model are
not built yet, so every figure is from the schematic. The runs are `signoff run
signoff/nowlan_quad.toml` and `make blocks` on the landing of 2026-12-24.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 4.5 | 5.0 | 5.5 | V |
| Temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| Input pin level (XP, XN, YP, YN) | 1.0 | 1.5 | 2.0 | V |
| Input source resistance | | 10 | | kohm |
| Load on each output | | 2 | | pF |

## Electrical characteristics

The worst value is taken over the corners tt, ss_hot, ss_cold and ff_cold unless the table names
one corner.

| Parameter | Conditions | Typical (tt) | Worst | Limit | Source |
|---|---|---|---|---|---|
| Gain error | best-fit slope, five Y values | -1.62% | -2.35% (ss_hot) | +-4% | schematic |
| Nonlinearity | X swept at Y = +-FS | 0.15% of FS | 0.23% of FS (ff_cold) | 1% of FS | schematic |
| Feedthrough, 3 sigma | X or Y at FS, other at zero, 30 samples | | -2.61% of FS (tt) | +-3% of FS | schematic |
| Feedthrough, 3 sigma | the same, 200 samples (`make mc200`) | | +2.76% of FS (tt) | +-3% of FS | schematic |
| Output shift, 4.5 to 5.5 V | fixed inputs | 0.051% of FS | 0.076% of FS (ss_hot) | 0.5% of FS | schematic |
| Bandwidth, Y to output | Vx = +1 V, Vy = 0 | | 337 kHz (ss_hot) | 300 kHz | schematic |
| Bandwidth, Y to output | Vx = +1 V, Vy = +-0.5 V | | 247 kHz (ss_hot) | 300 kHz | schematic |
| Bandwidth, Y to output | Vx = +1 V, Vy = +-1 V | | 62 kHz (ss_hot) | 300 kHz | schematic |
| Product error in a transient | 1 kHz sine on X, Y stepped, from 30 us | 1.99% of FS | 2.75% of FS (ss_hot) | 5% of FS (3% at tt) | schematic |
| Output noise, 10 Hz to 1 MHz | .noise estimate, Vx = +1 V, Vy = 0 | 0.025% of FS rms | 0.027% of FS rms (ss_hot) | 0.1% (stretch) | schematic |
| Start-up | to 1% of FS, from VDD at 90% or EN | 19.0 us | 23.4 us (ss_hot) | 20 us | schematic |
| Supply current | inputs at zero | 221 uA | | 300 uA (tt) | schematic |
| Supply current, EN low | | 0.018 uA | | | schematic |
| Bias OTA phase margin | | 83.8 deg | 79.9 deg (ss_hot) | 55 deg | schematic |
| Follower loop phase margin | inputs at -FS, 0, +FS | 76.1 deg | 74.3 deg (ss_cold) | 55 deg | schematic |
| Smallest quad VDS | over the dc sweeps | 0.28 V | 0.24 V (ss_hot) | | schematic |
| Output range | X = Y = +-FS | +-0.984 V | | | schematic |

Start-up and the bandwidth away from Y = 0 miss their limits in this release. Their
status and reasons are kept in `signoff/pending`.

## Curves

![DC transfer at tt](plots/transfer_tt.png)

The DC family at tt: X swept from -1 to +1 V at five values of Y.

![Y-to-output response at ss_hot](plots/response_ss_hot.png)

The small-signal response from Y at Vx = +1 V, normalised to its low-frequency gain. At
Vy = +1 V the weak lower-pair device feeds the quad source node, whose pole sits near 60 kHz.

![Start-up at tt](plots/startup_tt.png)

Start-up after a 10 us supply ramp and after EN rises at 10 us. Each diode pair is shorted
until a timer releases it about 6 us after the tail sink is on, and the output then settles as the weak
diode gates move to their levels.

The curves are drawn by `scripts/plots.py` from the files of a sign-off run
(`make plots` after `make test`).

## Enable

EN high enables the IP. EN low pulls PB and PC to VDD and the bias OTA output and NC to VSS, so
every current stops and both outputs fall to 0 V through R_L. The bias loop starts by itself
from a supply ramp and from EN rising. EN low also resets the precharge timer, so every start
shorts the diode pairs until the bias has settled.
