# Metal stack of sky130A

Heights, thicknesses and plate capacitances come from the extract section (style ngspice, variant ()) of sky130A.tech. Widths, spacings, pitches and resistances come from sky130_fd_sc_hd__nom.tlef, and the units, thresholds and corner from the header of sky130_fd_sc_hd__tt_025C_1v80.lib.

## Layers

| Layer | Bottom (um) | Thickness (um) | Min width (um) | Min spacing (um) | Pitch (um) | Sheet (ohm/sq) | Via below (ohm) | eps below | eps level | Magic sidewall (aF/um) | Sidewall offset (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| li1 | 0.9361 | 0.1000 | 0.17 | 0.17 | 0.46 | 12.8 | 0 | 3.911 | 6.461 | 25.5 | 0.14 |
| met1 | 1.3761 | 0.3600 | 0.14 | 0.14 | 0.34 | 0.125 | 9.3 | 4.385 | 7.613 | 44 | 0.25 |
| met2 | 2.0061 | 0.3600 | 0.14 | 0.14 | 0.46 | 0.125 | 4.5 | 4.082 | 7.242 | 50 | 0.3 |
| met3 | 2.7861 | 0.8450 | 0.3 | 0.3 | 0.68 | 0.047 | 3.41 | 4.088 | 7.765 | 74 | 0.4 |
| met4 | 4.0211 | 0.8450 | 0.3 | 0.3 | 0.92 | 0.047 | 3.41 | 3.701 | 3.701 | 94 | 0.57 |
| met5 | 5.3711 | 1.2600 | 1.6 | 1.6 | 3.4 | 0.0285 | 0.38 | 3.897 | 3.897 | 155 | 0.5 |

## Vertical permittivity

Each gap's relative permittivity is Magic's plate capacitance times the gap height over eps0 (8.8541878128 aF/um). The height runs from the top of the lower layer, or from the substrate, to the bottom of the upper one. A value outside 2.5 to 8 stops the read.

| Upper | Lower | Cap (aF/um2) | Height (um) | eps_r |
|---|---|---|---|---|
| li1 | substrate | 36.99 | 0.9361 | 3.911 |
| met1 | substrate | 25.78 | 1.3761 | 4.007 |
| met1 | li1 | 114.2 | 0.3400 | 4.385 |
| met2 | substrate | 17.5 | 2.0061 | 3.965 |
| met2 | li1 | 37.56 | 0.9700 | 4.115 |
| met2 | met1 | 133.86 | 0.2700 | 4.082 |
| met3 | substrate | 12.37 | 2.7861 | 3.892 |
| met3 | li1 | 20.79 | 1.7500 | 4.109 |
| met3 | met1 | 34.54 | 1.0500 | 4.096 |
| met3 | met2 | 86.19 | 0.4200 | 4.088 |
| met4 | substrate | 8.42 | 4.0211 | 3.824 |
| met4 | li1 | 11.67 | 2.9850 | 3.934 |
| met4 | met1 | 15.03 | 2.2850 | 3.879 |
| met4 | met2 | 20.33 | 1.6550 | 3.800 |
| met4 | met3 | 84.03 | 0.3900 | 3.701 |
| met5 | substrate | 6.32 | 5.3711 | 3.834 |
| met5 | li1 | 8.03 | 4.3350 | 3.931 |
| met5 | met1 | 9.48 | 3.6350 | 3.892 |
| met5 | met2 | 11.34 | 3.0050 | 3.849 |
| met5 | met3 | 19.63 | 1.7400 | 3.858 |
| met5 | met4 | 68.33 | 0.5050 | 3.897 |

## Liberty header

| Item | Value |
|---|---|
| library | sky130_fd_sc_hd__tt_025C_1v80 |
| time unit | 1 ns |
| capacitance unit | 1 pF |
| voltage unit | 1 V |
| input threshold rise, fall | 50 %, 50 % |
| output threshold rise, fall | 50 %, 50 % |
| slew lower threshold rise, fall | 20 %, 20 % |
| slew upper threshold rise, fall | 80 %, 80 % |
| slew derate | 1 |
| corner | tt_025C_1v80 |
| voltage | 1.8 V |
| temperature | 25 C |
| process | 1 |

## Fitted permittivity

Each of li1 to met3 carries fitted permittivities. Every line has a sidewall shell half the minimum spacing wide on either side, from the bottom of its level to the bottom of the level above, so two lines at minimum spacing fill the gap between them with their shells. The shells are set so that a minimum-width pair at minimum spacing reproduces Magic's `defaultsidewall` coupling, and the rest of the level's band so that an isolated minimum-width line reproduces Magic's `defaultareacap` x width + 2 x `defaultperimeter`. li1 has one value for its shells and band, set on its sidewall figure alone, because its band would need about 17 to carry its perimeter figure. met4 and met5 carry no case wire and keep the permittivity of the gap below them. The fits are repeated until no value moves by more than 1e-4, on grids refined to 0.2% between charge and energy. A fitted value outside 2.5 to 8 stops the run.

| level | vertical eps | sidewall, Magic (aF/um) | at vertical eps | shell eps | fitted | isolated line, Magic (aF/um) | at vertical eps | band eps | fitted |
|---|---|---|---|---|---|---|---|---|---|
| li1 | 3.911 | 82.26 | 60.35 | 6.461 | 82.26 | not fitted | 69.51 | 6.461 | 80.14 |
| met1 | 4.385 | 112.82 | 151.34 | 2.919 | 112.82 | 84.75 | 75.44 | 7.613 | 84.75 |
| met2 | 4.082 | 113.64 | 143.60 | 2.943 | 113.64 | 77.97 | 66.46 | 7.242 | 77.97 |
| met3 | 4.088 | 105.71 | 149.17 | 2.559 | 105.71 | 85.69 | 74.50 | 7.765 | 85.69 |
| met4 | 3.701 | not fitted | 138.68 | 3.701 | | not fitted | 64.40 | 3.701 | |
| met5 | 3.897 | not fitted | 63.20 | 3.897 | | not fitted | 78.44 | 3.897 | |

## Fringe shielding

Each of met1 to met3 was solved on the calibrated stack as a minimum-width line alone, and then beside one minimum-width neighbour on the same level at 1, 2 and 4 times the minimum spacing. The plate part is Magic's area cap times the width. The unshielded fringe C_f per side is half of what the isolated line's ground capacitance leaves over the plate part. The shielded fringe C'_f from the solver is the line's ground capacitance beside the neighbour, with the neighbour at 0 V counted as coupling, less the plate part and C_f of the open side. Equation 3 of the quasi-3D paper gives C'_f = C_f / (1 + 2h/s), with h the line's bottom over the substrate and s the gap. The error is that of equation 3 against the solver. These figures are kept for the record and gate nothing.

| level | spacing factor | s (um) | h (um) | C_f solver (aF/um) | C'_f solver (aF/um) | C'_f eq 3 (aF/um) | error % |
|---|---|---|---|---|---|---|---|
| met1 | 1 | 0.14 | 1.3761 | 40.57 | 5.21 | 1.96 | -62.3 |
| met1 | 2 | 0.28 | 1.3761 | 40.57 | 7.98 | 3.75 | -53.1 |
| met1 | 4 | 0.56 | 1.3761 | 40.57 | 12.49 | 6.86 | -45.1 |
| met2 | 1 | 0.14 | 2.0061 | 37.76 | 4.78 | 1.27 | -73.4 |
| met2 | 2 | 0.28 | 2.0061 | 37.76 | 7.13 | 2.46 | -65.5 |
| met2 | 4 | 0.56 | 2.0061 | 37.76 | 10.87 | 4.62 | -57.5 |
| met3 | 1 | 0.30 | 2.7861 | 40.99 | 5.43 | 2.09 | -61.5 |
| met3 | 2 | 0.60 | 2.7861 | 40.99 | 8.30 | 3.98 | -52.0 |
| met3 | 4 | 1.20 | 2.7861 | 40.99 | 13.01 | 7.26 | -44.2 |

Generated by `xtalk stack` at commit e4a5316de826.
