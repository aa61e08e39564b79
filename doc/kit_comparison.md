<!-- kit_comparison: written by vigillatch.compare from build/lib/vigillatch_tt.lib and /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib -->
# vigillatch beside the kit's standard cells

You can use this page to weigh each thick-oxide vigillatch cell against the kit's thin-oxide cell that it replaces, each at its own supply. Every figure is read from the two Liberty files. Delay, slew, constraints and internal energy are interpolated bilinearly in the tables (linearly in a pulse-width table), and no table is extrapolated. The ratio is the vigillatch figure divided by the kit's.

## vl_inv_1 and sg13g2_inv_1

The FO4 point loads a cell with 4 times the capacitance of its own input pin and drives it with the slew that its own output has at that load. Because an inverter's rising output follows a falling input, each output edge is driven with the other edge's slew, and both slews are found by iteration. The FO4 delay is the mean of cell_rise and cell_fall, measured from 50% to 50%. The internal energy per cycle is rise_power plus fall_power. The total adds C V² for the FO4 load at the library's nominal voltage. Leakage is cell_leakage_power and the value of each input state.

| Figure | vl_inv_1 (3.3 V tt, 25 C) | sg13g2_inv_1 (1.2 V typical, 25 C) | Ratio |
|---|---|---|---|
| Area (um2) | 10.8864 | 5.4432 | 2.00 |
| Input capacitance (fF) | 6.018 | 2.867 | 2.10 |
| FO4 load (fF) | 24.07 | 11.47 | 2.10 |
| FO4 output slew, rising (ps) | 155.4 | 58.88 | 2.64 |
| FO4 output slew, falling (ps) | 123.4 | 48.01 | 2.57 |
| FO4 delay, output rising (ps) | 158.0 | 61.99 | 2.55 |
| FO4 delay, output falling (ps) | 132.4 | 60.79 | 2.18 |
| FO4 delay (ps) | 145.2 | 61.39 | 2.37 |
| Leakage (pW) | 0.5535 | 63.00 | 0.00878 |
| Leakage, input low (pW) | 0.3931 | 43.54 | 0.00903 |
| Leakage, input high (pW) | 0.7138 | 82.47 | 0.00865 |
| Internal energy per cycle at FO4 (fJ) | 45.61 | 3.347 | 13.6 |
| Total energy per cycle at FO4 (fJ) | 307.8 | 19.86 | 15.5 |

Every figure was computed by `python -m vigillatch.compare` from build/lib/vigillatch_tt.lib, which `make library` writes, and from the kit's /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib.
