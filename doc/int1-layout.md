# Integrator 1 layout

![int1 layout](int1-layout.png)

Integrator 1 (`cells/int1.sp` with OTA1 from `cells/ota1.sp`) is drawn by `layout/int1.py`, a
KLayout script that places the kit's SG13_dev PCells one at a time and wires them with straight
metal. `make layout` writes `build/gds/int1.gds`, and `make layout-picture` redraws the picture
above with `layout/int1_png.py`. Nothing in the layout is drawn by hand, and no GDS is committed.

## Floorplan

Every device sits in one of two rows, above and below a horizontal routing channel of Metal4
tracks, one track a net. The upper row holds the Cref, Coff and Cped unit array, the two PMOS
gate coupling capacitors, the PMOS section in its own NWell, and two of the four Cint units. The
lower row holds Chold, the dummy load, the two bias capacitors, the four rhigh resistors, the NMOS
section and the other two Cint units. Each device terminal reaches its track by one straight
riser: Metal3 from the upper row, Metal5 from the lower row, so risers from the two rows never
meet. The script stops with a list if two risers of one layer come closer than 0.7 um.

The tracks run from VSSA (bottom edge of the channel) to VDDA (top edge). Phases, reset and
bottom-plate nets sit next to VSSA, then the bias nets, then TOP, SUM, INN, INP, GPA, GPB, OUTN
and OUTP, each between grounded shield tracks, and OTA1's inner nets last. The shields are tied
to VSSA by a Metal3 strap at the left end. Every port is labelled on its own track at the left
end, with the schematic's name (REFDNB has no device in the schematic and gets a labelled stub).

## Devices

The IHP MOS PCells draw bare gate fingers, so the script adds a poly bar over the fingers with
one contact at its right end. Sources are joined on Metal1 below the active area and drains on
Metal2 across its middle. The input pairs and the cascodes of OTA1 are split into units:

| pair | pattern | unit |
| --- | --- | --- |
| MPIA, MPIB | D A B B A D | 16u/2u, ng=2 |
| MPCA, MPCB | A B B A | 16u/2u, ng=2 |
| MNIA, MNIB | D A B B A D | 36u/4u, ng=4 |
| MNCA, MNCB | A B B A | 30u/2u, ng=4 |

D is a one-finger dummy with every terminal on its rail. Well or substrate taps sit between every
two units of each pair and at its ends, and every 15 um among the other devices, so that no part of
an active area lies over 20 um from a tap (LU.a, LU.b). The rhigh resistors are
drawn as segments in series: R1 as ten of 22 um, R2 as ten of 19 um, and the wake branches' R3 and
R4 as two of 13.75 um and four of 20.5 um.

Cref, Coff and Cped are fifteen 150 fF units (9.95 um square) around a common centroid, with
Cped in the middle and every Cref and Coff unit mirrored through it:

    R O R O R
    O R P R O
    R O R O R

A ring of twenty dummy units surrounds them, each with its top plate shorted to its own bottom
plate. Each row's top plates are joined on TopMetal1, and the bottom plates reach Metal4 lines in
the gap to the right of their column.

Cint cannot be one MIM, because a single MIM may not exceed 5625 um² (MIM.g). It is drawn as
four 57.7 um units in parallel, which LVS merges by area into the schematic's one 115.4 um device.
The other capacitors are single PCells.

## Results

Run with `signoff run signoff/int1.toml` on commit e3a1b82 (verdict OPEN, only its phase-margin
row is open):

| check | result |
| --- | --- |
| drc (kit KLayout deck, one thread) | 0 errors |
| lvs | match |
| area | int1.area_um2 = 122556 (632.8 um x 193.7 um) |
| wiring capacitance | int1.wiring_fF = 2519 |
| planted layout fault | caught by lvs |

OTA1's phase margin on the extracted integrator, with bias, int2 and the comparator as
schematics, is 72.5 deg at typical, 73.1 at slow and 72.0 at fast in the same run (the hold case
is the worst in each), against the 60 deg of its row. signoff counts the row as met on the
schematic only, because the bench holds blocks that are not drawn.

The extracted netlist of that run puts these loads on the nets whose wire loads the schematic used
to carry (fF, every extracted capacitor on the net summed, to every other net including the rails
and shields):

| net | extracted | former estimate |
| --- | --- | --- |
| TOP | 167 | 50 |
| SUM | 129 | 15 |
| INN | 208 | 15 |
| OUTP | 149 | 30 |
| OUTN | 251 | 30 |

The gate nodes GPA and GPB carry 123 and 115 fF, most of it the Metal5 bottom plates of CPA and
CPB, whose top plates face the inputs as the schematic orders them. OTA1's wake branches and
power-down clamps added nine nets to the channel, which made it 73 um wider and every track that
spans it longer.

## Changing the devices

OTA1's devices are one table at the top of the script (name, model, w, l, ng, drain, gate,
source), so a new size or an added device is one line. The matched pairs take their units from
the pattern in `MATCHED`, whose A count must divide ng. Switches and the integrator capacitors
have tables of their own, and `TOP_ROW` and `BOTTOM_ROW` set which side each group goes.
