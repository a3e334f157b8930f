# Integrator 1 layout

![int1 layout](int1-layout.png)

Integrator 1 (`cells/int1.sp`, with OTA1 from `cells/ota1.sp`) is drawn by `layout/int1.py`. The
script places the kit's SG13_dev PCells one at a time at fixed coordinates and draws every wire as
a straight piece of metal whose position is written in the script. `make layout` writes
`build/gds/int1.gds` and `make layout-picture` redraws the picture above. No GDS is committed.

The cell is 336 um wide and 153 um tall (51,532 um² as signoff measures it on commit e9df4e6).

## Floorplan

The signal runs from left to right along the upper half of the cell:

1. The bottom-plate drivers sit on the left edge, next to the lines they drive.
2. The Cref, Coff and Cped unit array gathers its top plates into TOP at its right side.
3. The switch column takes TOP from the array and hands SUM on to Cint1. Its lower part holds the
   INN, output and refresh switches.
4. The OTA1 core has the NMOS input pair on top, then the NMOS cascodes, the PMOS cascodes and the
   PMOS input pair. The CMFB pair, the GN and CR devices and the starving-gate drivers stand in a
   strip on its right.
5. The four Cint1 units (2 x 2) sit against the core's outputs on the right.

Below the array are Chold, the output dummy load CDUM and the two gate coupling capacitors, CPB
under CPA. Below Cint1 is the circuit that makes VCASP (R1, R2, CGATE, CCASP, MDC and MKC), and
right of Cint1 stand OTA1's wake and power-down devices.

Metal1 and Metal2 stay inside the devices. Between devices we route Metal3 vertically and Metal4
horizontally, and use Metal5 and TopMetal1 only for capacitor plates, SUM, INP, INN and the gate
nodes GPA and GPB. The supply rails run along the bottom edge on Metal4.

## Clocks

Each clock enters at the bottom edge and climbs a straight Metal3 lane to its gates. Every device
that a clock drives stands on that clock's lane, so no clock turns a corner. The one exception is
the wake circuit, which takes RST and RSTB off their lanes on Metal4 at y = 24.0 and 24.8 um. The top-plate
switches are drawn upside down, with their gates towards the lane and their TOP and SUM terminals
above, so that no clock crosses TOP or SUM anywhere. The lanes are, from left to right, P1B, P1,
P2, P2B, RST and RSTB. REFDN, STEP and STEPB enter at the left edge and reach only the drivers.

GPA and GPB leave CPA and CPB on Metal5 and cross the lanes at right angles over a grounded Metal4
plate, so a clock edge does not reach the floating PMOS gates.

## Matching

The four matched pairs of OTA1 are drawn as single-finger units in a row:

| pair | pattern | unit |
| --- | --- | --- |
| MNIA, MNIB | D A B B A D | 36u/4u |
| MNCA, MNCB | A B B A | 30u/2u |
| MPCA, MPCB | A B B A | 16u/2u |
| MPIA, MPIB | D A B B A D | 16u/2u |

D is a dummy unit at the same pitch, with gate and both diffusions shorted on Metal1 to its rail.
The substrate and well ties run as a row under and over each group, the same for every unit. The
cascode units stand exactly above each other, so OUTN and OUTP are straight Metal3 pieces from the
PMOS drains to the NMOS drains. The schematic keeps its own finger counts; LVS compares the merged
widths.

Cref, Coff and Cped are fifteen 150 fF units (9.95 um square) on a common centroid, with Cped in
the middle and every Cref and Coff unit mirrored through it:

    R O R O R
    O R P R O
    R O R O R

A ring of twenty dummy units surrounds them. Each dummy's top plate is tied to its own bottom
plate, and that plate to VSSA. Every unit, dummy or not, drops its bottom plate with one via at the
same place under its own plate onto a Metal4 line for its net, and those lines run under the
plates, where the plate shields them from TOP. The active top plates are joined on TopMetal1 along
each row and between the rows at column 5, and TOP leaves between rows 2 and 3 on Metal4, under the
dummy column.

Cint1 is four 57.7 um units in parallel, because a single MIM may not exceed 5625 um² (MIM.g).

## Ports

Every port is a labelled piece of metal on the cell edge. The loops that the testbenches break are
joined outside the cell, so the ports of each join sit side by side.

| edge | ports, in order |
| --- | --- |
| left | VSSA, VDDA (rails), REFDN, STEP, STEPB, REFDNB |
| top | TOP, INP, VTOP, SUM |
| bottom, switch column | VCM, P1B, P1, P2, P2B, RST, RSTB |
| bottom, beside the core | VBP, ON, ONB, CMN, VCN, CMP, OUTP, OUTN |
| bottom, right of Cint1 | VBN |

SUM and INP are 4.5 um apart, OUTP is 1 um from CMP and OUTN is 4.2 um from CMN. REFDNB has no
device in the schematic and is a labelled stub.

## Parasitics

From `signoff extract signoff/int1.toml int1` on commit 6b14bb8, in fF to every other net:

| net | wiring | notes |
| --- | --- | --- |
| TOP | 36.6 | 6.94 to REFBOT, 5.42 to OFFBOT and 0.96 to PEDBOT, which is 0.87, 0.90 and 0.96 a unit |
| SUM | 57.5 | 24.1 of it to OUTN, in parallel with Cint1 |
| INP | 58.1 | 8.5 to INN, where the two risers run side by side |
| INN | 78.5 | mostly Chold's and CPB's plate straps |
| GPA, GPB | 32.1, 31.9 | |
| OUTN, OUTP | 166.4, 40.9 | OUTN carries Cint1's bottom plates |

TOP couples 0.053 fF to P1 and 0.088 fF to P1B, and 0.026 fF to P2 and 0.039 fF to P2B. The
difference of the two pairs is about 0.05 fF, or 0.06 fC a cycle at 1.2 V, about 0.2 LSB.

TOP runs 36 um on Metal4 from the array to the farthest switch, plus 31 um to its port on the top
edge. SUM runs 63 um on TopMetal1 from the first switch to Cint1, longer than the 50 um aimed
for, because the 46 um wide core stands between the switches and Cint1.

On commit e9df4e6 the extracted netlist holds 70 MOSFETs against 58 in the schematic: the four
matched pairs are two units each, and the four dummies stay in it with every terminal on their
rail. The wake devices are drawn as one finger each whatever their finger count in the schematic,
so they add 11 devices and no more.

## Wake and power-down devices

OTA1's wake branches set VGATE and VCASP while REF and ON are both high, and its power-down devices
hold VGATE at ground and VCASP at VDDA while the macro sleeps. We had kept a 40 um x 30 um region
below Cint1 for them, but the wake needs two more rhigh strips and a 20 um PMOS, so the cell grew by
26 um to the right instead. The region now holds R1, which doubled to 220 um (ten 22 um segments).

The resistors stand in one row under Cint1: R1, then R3 (two segments) and R4 (four), then R2. TAP
joins R1 to R2 on Metal4 at y = 4.7 um. The transistors sit right of Cint1 in two rows with a
channel of Metal4 tracks between them, at 0.8 um pitch from y = 24 um:

| row | devices, left to right |
| --- | --- |
| NMOS, y = 12 um | MKR, MKN, MCG, MKRC, MKNC, MKG, MKCW |
| PMOS, y = 39 um, mirrored | MPC1, MPC2, MHO, MHR, MDG, MDCW |

Every pin reaches its track on one straight piece of Metal3. The nets of the NMOS row alone take
the lower tracks and those of the PMOS row alone the upper ones, with ON, ONB, VGATE and VCASP in
between, so no NMOS riser meets a PMOS one. The three VSSA sources drop straight to the rail, each
over its own substrate tie. RST, ON, ONB, RSTB, HEAD, TAPG and FOOTW arrive from the left below
y = 31 um, so none of them runs under Cint1, and the last four rise to their tracks just right of
Cint1. In the extraction of commit e9df4e6 RSTB couples 0.18 fF to OUTN and ONB 3.2 fF.

The four refresh switches in the switch column are 2 um wide, on the same lanes as before.

## Results

`signoff run signoff/int1.toml --only drc,lvs -j 1` on commit e9df4e6, with the wake devices,
gives 0 DRC errors and an LVS match (87 devices and 26 ports), and the planted layout fault still
fails LVS. The rest of this section predates the wake devices.

`signoff run signoff/int1.toml` on commit 6731acd, with the stale pending row for the phase
margin still listed (it is removed since):

| check | result |
| --- | --- |
| drc (kit KLayout deck) | 0 errors |
| lvs | match |
| area | int1.area_um2 = 47,546 (was 101,772) |
| wiring capacitance | int1.wiring_fF = 948 (was 2,002) |
| planted layout fault | caught by lvs |
| OTA1 phase margin, drawn block | 75.6 deg typ, 68.0 slow, 86.9 fast (at least 60) |

The stability bench of that run holds the bias, integrator 2, OTA2 and the comparator as
schematics around the extracted integrator 1. Its cases and their held levels are described in
the bench itself.

With this layout, `signoff sim signoff/flocdc.toml convert3 --corner typ` on commit 50cd1f1 gave
codes 863, 1881 and 2899 at 1.0, 1.3 and 1.6 pF (midpoint error 0 LSB), and each conversion took
1,646 to 1,695 s of CPU on a loaded machine. The layout before it gave 905, 1926 and 2946 and
1,840 to 2,010 s.
