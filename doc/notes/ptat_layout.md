# PTAT generator layout

## 1 Floor plan

The core is drawn by layout/ptat_core.py, a klayout.db script that places the kit's PCells one at a time (`make layout`, written to build/layout/ptat_core.gds, never committed). Devices sit in two rows around one routing channel. Every net has one Metal3 track in the channel. Each device terminal reaches its track by a vertical stub, on Metal2 from the lower row and on Metal4 from the upper row, so stubs of the two rows never cross on one layer. Source and drain stripes on one net are strapped on Metal1, on the near side of the fingers and beyond the gate bar, so a device of 86 fingers has three stubs. The two MIM capacitors stand beyond the clamps in the upper band, which is as tall as xcf (7.5 µm) with its plate margins. Each bottom plate and each top plate, brought down to Metal5 beside it, reaches the channel on a Metal4 stub.

The rows hold the following groups, from left to right.

| Row | Groups |
|---|---|
| Lower | thick-oxide supply switch and start-up pull-up (well on vdda), PMOS mirror and level-shift cascodes (well on vsw), xpd1 and xpd2 (wells on their sources), cell 1 pair, cell 1 cascodes, xmc3, xms1, loop resistor xr1 |
| Upper | cell 2 cascodes, xms2, output sink xm9, cell 2 pair, thick-oxide cascode bias, start-up and sleep clamps, kick capacitor xskc, output capacitor xcf |

## 2 Matching

The matching devices are placed as follows.

| Devices | Arrangement |
|---|---|
| xm1, xm2 (cell 1) | xm2 in three parts of 21, 1 and 21 fingers around the two single fingers of xm1, one dummy finger at each end, common centroid along the row |
| xmc1, xmc2 | the same order as xm1 and xm2, directly beside them |
| xm7, xm8 (cell 2) | xm8 in parts of 42, 2 and 42 fingers around two pairs of xm7 fingers, dummies at the ends |
| xmc7, xmc8 | the same order as xm7 and xm8 |
| xpam, xpbm, xpcm, xpdm | one 20-finger array on a common source. Drain stripes run B C B C A D C B C B, so xpbm and xpcm are centred, and xpam and xpdm sit beside the centre |
| xr1 | one rppd PCell of ten equal segments |

Dummies have gate, source and drain on vss, and LVS drops them as shorted devices.

## 3 Results

The figures below come from `signoff run signoff/ptat.toml` (build/signoff/ptat) on the drawn core with xr1 at l = 60 µm, xm9 at l = 20 µm, cascodes in 0.3 µm fingers, a 4-finger xmc3 and the 0.23 pF output capacitor xcf.

| Check | Result |
|---|---|
| DRC (kit deck, antennas and density aside) | clean |
| LVS | matched |
| Area | 35,321 µm² (345 × 102 µm) |
| Extracted wiring capacitance | 869 fF in all |
| ptat_startup_drawn, tt / ss_cold / ff_hot | 2.96 / 2.92 / 3.58 µs (limit 5 µs, design target 4 µs) |

The drawn core matches its schematic (`signoff extract signoff/ptat.toml ptat_core --to build/dev/ptat13/extract`), and the start-up figures above were also given by `signoff sim signoff/ptat.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/ptat13/startup_r2`. The drawing before this change was 379 µm long (38,835 µm²), carried 870 fF of wiring counted in the same way on the deck of build/dev/ptat13/startup_base, and started in 4.37, 4.67 and 3.89 µs. The 4-finger xmc3 shortened the lower row by 34 µm, and xcf ends above the loop resistor, within the length of the lower row.

Magic extracts each finger as one device with w·0.19 µm of drain and of source area, about what the kit's formula gives the schematic. The junction leakage of the extracted core is therefore that of the schematic. With the earlier cascodes vptat departed from the 25 to 105 °C line by the same 0.49, 0.27 and 0.93 mV at 125 °C in both (doc/notes/ptat_core.md, section 3). The drains of the mirror cascodes carry most of that leakage, and the drawing does not change their area.

## 4 Design failures

**Start-up of 6.0 to 7.7 µs after extraction.** The first drawing gave every source and drain stripe its own stub, 520 stubs in all, and the mirror gate pg, g1 and g2 carried 80 to 140 fF of wiring against a few fF estimated in the schematic. The loop overshot to 0.49 V at wake and rang. Strapping the stripes (202 stubs), moving the cell-2 cascodes beside the output sink and widening the track pitch from 0.5 to 0.8 µm brought it to 5.4 to 6.4 µs. Removing single nets' capacitance in the extracted netlist showed no dominant node, and a weaker kick or a faster kick release changed nothing. The loop current was then raised by shortening xr1 from 87 to 60 µm per segment (450 to 310 kΩ), which took the start-up to 3.8 to 4.2 µs and moved vptat by +0.6 % at ss_cold.

**Off-grid vias.** Stub centres taken from PCell shapes fell off the 5 nm grid and split vias into shapes that were not 0.19 µm square. All landing points are snapped to the grid.

**Minimum areas.** Single via landings on Metal1 to Metal3 were below the minimum area. Metal1 landings are 0.21 × 0.44 µm, and the Metal2 and Metal3 pads of the upper row are drawn away from the gate pad beside them.

**vptat moved with the supply at 125 °C.** With the 310 kΩ xr1 and xm9 at l = 30 µm, vptat at 125 °C moved by 0.84 % (tt) and 1.3 % (ss) between 1.08 and 1.32 V, against 0.04 % at 450 kΩ, and the trimmed error rose to 5.5 °C at tt and 8.5 °C at ss_cold. xm9 at l = 20 µm brought the shift back to 0.04 %, and the drawn core then starts in 3.9 to 4.7 µs.

**Start-up of 3.97 to 4.03 µs in the first drawn cut.** With xmc3 at 4 fingers, xskd on ytop and xcf at 0.3 pF (26 × 7.5 µm), ngspice runs of the extracted deck with those changes made in the netlist had predicted 3.31, 3.70 and 3.89 µs (build/dev/ptat13/dev/kt_x3_m300). The drawing gave 3.97, 4.03 and 3.95 µs (`signoff sim build/dev/ptat13.toml ptat_wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/ptat13/wake_r1`), because the dc8 track now runs to the capacitor and dc8 carried 73 fF of wiring instead of 44 fF. Runs of the drawn deck with the cascodes in 0.3 µm fingers, half-width bias diodes and xcf at 20 µm gave 2.96, 2.93 and 3.60 µs (build/dev/ptat13/dev/r1_v2_c20), and the drawing of that design gives the figures of section 3.
