# Integrator 1 floorplan: open nets and five DRC rules on the first run

The first run of the hand-placed layout found 121 nets in the layout against 46 in the
schematic. The helper that takes a pin up to a Metal3 riser and onto its Metal4 line defaulted to
a via from Metal3 to Metal3, which draws nothing, so every riser stopped short of its line. Fix:
the helper's default end layer is Metal4.

The same run failed five DRC rules:

| rule | cause | fix |
| --- | --- | --- |
| Pin.f_M3, Pin.f_M4 | 1 um pin boxes on 0.3 um lines | pin boxes of 0.2 um, inside the line |
| TM1.b | a 0.02 um notch between the INP strap and the via pad on it | strap and pad share both edges |
| M4.d | the OUTP riser's via landed beside the OUTP line, which started further right | the line starts at the riser |
| LU.a | the PMOS input pair's right units were more than 20 um from a well tie | an ntap beside MPT, on the VDDA strap |

After these, `signoff run signoff/int1.toml --only drc,lvs` gave zero DRC errors and an LVS match
(commit 6b14bb8).
