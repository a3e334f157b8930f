# Kit PCells that needed help in the integrator 1 layout

Three of the kit's PCells did not give what their parameters suggest when called from the
layout script.

The nmos and pmos PCells draw bare gate fingers with no contact and no poly joining them. The
script draws a poly bar over the fingers and one GatPoly-to-Metal1 via_stack at its right end.

The rhigh PCell's `l` is the length of each segment, not of the whole resistor. With `l=115u` and
`NumberOfSegments=5` it drew five bodies of 115 um each, 575 um in all. The script draws R1 and
R2 as separate one-segment PCells in series (two of 24.5 um and five of 23 um), which LVS merges.

The ntap1 PCell draws nBuLay over its whole extent. It passed DRC at 1 um x 1 um, as the kit's
notes ask (NBL.a), and the layout uses no other size.
