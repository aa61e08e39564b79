<!-- kit_comparison: written by vigillatch.compare from build/lib/vigillatch_tt_3p30V_25C.lib and /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib -->
# vigillatch beside the kit's standard cells

You can use this page to weigh each thick-oxide vigillatch cell against the kit's thin-oxide cell that it replaces, each at its own supply. Every figure is read from the two Liberty files. Delay, slew, constraints and internal energy are interpolated bilinearly in the tables (linearly in a pulse-width table), and no table is extrapolated. The ratio is the vigillatch figure divided by the kit's.

## vl_inv_1 and sg13g2_inv_1

The FO4 point loads a cell with 4 times the capacitance of its own input pin and drives it with the slew that its own output has at that load. Because an inverter's rising output follows a falling input, each output edge is driven with the other edge's slew, and both slews are found by iteration. The FO4 delay is the mean of cell_rise and cell_fall, measured from 50% to 50%. The internal energy per cycle is rise_power plus fall_power. The total adds C V² for the FO4 load at the library's nominal voltage. Leakage is cell_leakage_power and the value of each input state.

| Figure | vl_inv_1 (3.3 V tt, 25 C) | sg13g2_inv_1 (1.2 V typical, 25 C) | Ratio |
|---|---|---|---|
| Area (um2) | 10.8864 | 5.4432 | 2.00 |
| Input capacitance (fF) | 6.104 | 2.867 | 2.13 |
| FO4 load (fF) | 24.42 | 11.47 | 2.13 |
| FO4 output slew, rising (ps) | 157.9 | 58.88 | 2.68 |
| FO4 output slew, falling (ps) | 125.4 | 48.01 | 2.61 |
| FO4 delay, output rising (ps) | 160.5 | 61.99 | 2.59 |
| FO4 delay, output falling (ps) | 134.6 | 60.79 | 2.21 |
| FO4 delay (ps) | 147.5 | 61.39 | 2.40 |
| Leakage (pW) | 0.5535 | 63.00 | 0.00878 |
| Leakage, input low (pW) | 0.3931 | 43.54 | 0.00903 |
| Leakage, input high (pW) | 0.7138 | 82.47 | 0.00865 |
| Internal energy per cycle at FO4 (fJ) | 46.64 | 3.347 | 13.9 |
| Total energy per cycle at FO4 (fJ) | 312.5 | 19.86 | 15.7 |

## vl_welatch_1 and sg13g2_dlhq_1

vl_welatch_1 takes the place of sg13g2_dlhq_1, with WE in place of GATE. Both cells are read at one point: every input edge has a slew of 0.2 ns (20% to 80%), and Q drives 0.02 pF. The Verilog specify blocks take their delays at the same point. A delay is the mean of cell_rise and cell_fall, from 50% of the input to 50% of Q, and the WE delay is that of the rising enable that writes a new value. Setup and hold are the constraints of D against the falling enable, at 0.2 ns on both slews, and each is the larger of rise_constraint and fall_constraint. The least pulse is the enable's min_pulse_width at 0.2 ns. Leakage is cell_leakage_power, which both libraries give as the mean of the same six states.

The internal energy per write is the mean of rise_power and fall_power of the enable arc, which is the energy that the supply delivers while the rising enable writes a new value, less what it puts into the load. The energy per write adds half of C V² of the load, because the supply charges the load on one write of every two. Neither figure counts the D change before the write or the falling enable after it. The kit lists those as internal power of its input pins, which vigillatch's Liberty does not characterise, so they are left out on both sides.

| Figure | vl_welatch_1 (3.3 V tt, 25 C) | sg13g2_dlhq_1 (1.2 V typical, 25 C) | Ratio |
|---|---|---|---|
| Area (um2) | 108.864 | 30.8448 | 3.53 |
| D capacitance (fF) | 6.593 | 2.283 | 2.89 |
| WE (GATE) capacitance (fF) | 11.43 | 2.283 | 5.00 |
| WE (GATE) to Q delay, output rising (ps) | 313.6 | 267.9 | 1.17 |
| WE (GATE) to Q delay, output falling (ps) | 331.6 | 270.1 | 1.23 |
| WE (GATE) to Q delay (ps) | 322.6 | 269.0 | 1.20 |
| D to Q delay, output rising (ps) | 334.1 | 293.4 | 1.14 |
| D to Q delay, output falling (ps) | 362.7 | 263.3 | 1.38 |
| D to Q delay (ps) | 348.4 | 278.3 | 1.25 |
| Setup, D rising (ps) | 390.3 | 136.8 | 2.85 |
| Setup, D falling (ps) | 411.2 | 42.24 | 9.73 |
| Setup (ps) | 411.2 | 136.8 | 3.01 |
| Hold, D rising (ps) | -228.3 | -124.5 | 1.83 |
| Hold, D falling (ps) | -202.7 | -33.81 | 6.00 |
| Hold (ps) | -202.7 | -33.81 | 6.00 |
| Least WE (GATE) pulse (ps) | 378.8 | 361.2 | 1.05 |
| Leakage (pW) | 4.318 | 368.5 | 0.0117 |
| Internal energy per write (fJ) | 597.7 | 13.23 | 45.2 |
| Energy per write, load included (fJ) | 706.6 | 27.63 | 25.6 |

Every figure was computed by `python -m vigillatch.compare` from build/lib/vigillatch_tt_3p30V_25C.lib, which `make library` writes, and from the kit's /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib.
