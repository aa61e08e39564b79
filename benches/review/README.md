# TI-ST review probes

These schematic decks test two cases of the second plan review on a TI-ST latch bit built from `sg13_hv_nmos` and `sg13_hv_pmos`. They use no cell of the library, because the TI-ST bit is not built yet. Each gate has an input inverter and a second inverter of Wn = 1 um and Wp = 2.3 um, and a feedback inverter K times as wide, all with L = 0.45 um (`cells.inc`). Storage node A is the gate's output and ZA its keeper net.

To rerun them, set `PDK=ihp-sg13g2`, copy the kit's `.spiceinit` next to each deck and run `ngspice -b` in the deck's folder. `make_probe2.sh` and `make_probe2_check.sh` write the transient decks from `probe2_template.sp`, and `analyze_probe1.py` reads the DC curves that the probe 1 decks write.

## Keeper loop with the gate input held (tt, 25 C, 3.3 V)

Gate A is held with B = 0 V. Curve a forces ZA and reads A, curve b forces A and reads ZA, each swept up and down in 1 mV steps. The two directions agree within 39 uV, so neither curve has hysteresis.

| K | Crossings | SNM | Forward switching point | Backward switching point |
|---|---|---|---|---|
| 0.5 | 1, at A = 3.3 V and ZA = 0 | none | 2.048 V | 0.971 V |
| 1 | 1, at A = 3.3 V and ZA = 0 | none | 2.691 V | 0.159 V |

With its input held at the stored level the keeper loop is monostable at both K, so it has no lobe. At K = 1 the curves come within 0.21 V of a second crossing near ZA = 3.25 V. The whole gate switches at both K (B swept, A read), so it does not lock at 3.3 V, although at K = 1 B must fall to 0.16 V before A rises again.

## Stable state with A equal to B (200 ns transients)

The whole bit is released by `.ic` (no `uic`) from A = B = 0 with ZA = ZB = VDD (low), from A = B = VDD with ZA = ZB = 0 (high), and from A = 1.65 V, B = 1.66 V (near). The table gives the nodes at 200 ns and the current drawn from VDD. Every other run of the 18 ended with A and B at opposite rails within 0.1 mV and a supply current of a few uA of either sign, which was not examined further.

| K | Corner | Start | A | B | ZA | ZB | Supply current |
|---|---|---|---|---|---|---|---|
| 1 | tt, 3.3 V, 25 C | low | 0.604 V | 0.604 V | 3.297 V | 3.297 V | 648 uA |
| 1 | sf, 3.6 V, -40 C | high | 2.769 V | 2.769 V | 0.007 V | 0.007 V | 839 uA |
| 1 | fs, 3.0 V, 125 C | low | 0.526 V | 0.526 V | 2.995 V | 2.995 V | 424 uA |
| 0.5 | tt, sf and fs | low, high and near | opposite rails | | | | a few uA |

At K = 1 the state exists at all three corners and is reached from one of the two symmetric starts. Six longer runs (1000 ns) started from each stuck state with B moved by 50 mV, and from A = 0 V with B = 0.1 V at tt, all returned to the same state, so it attracts and is not held only by symmetry. At K = 0.5 it was not found. No mismatch samples were run.
