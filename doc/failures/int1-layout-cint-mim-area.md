# Integrator 1 Cint too large for one MIM

The schematic gives Cint1 as one cap_cmim of 115.4 um x 115.4 um (20 pF). The kit allows at most
5625 um² in one MIM device (MIM.g), so that PCell would fail DRC, and the cmim PCell's own limit
lists 8 pF as its largest value.

Fix: the layout draws Cint as four 57.7 um units in parallel. signoff's LVS merges parallel
capacitors by area, so the four units match the schematic's single device. The units add about
18 fF of perimeter capacitance (0.09 %), which the extracted netlist carries. The schematic can
list the four units itself once OTA1's sizes settle, so that both views say the same thing.
