# Substrate taps too far from the NMOS input pair

A KLayout check of the integrator 1 layout of commit c1c3db0 found four places where N+ active
outside the NWell lay over 20 um from a substrate tie (LU.b), all in OTA1's NMOS input pair. The
script put taps only at the ends and the middle of each matched group, and a unit of that pair is
17.8 um wide and 9 um tall, so the far bottom corners of the units beside the middle lay over
20 um from a tap. The kit's own LU.b rule, which signoff's DRC runs, passed: it flags an active
shape only when no part of it comes within 20 um of a tie, not each part that lies beyond.

Fix: a tap between every two units of each matched group, PMOS and NMOS alike, so that every unit
has a tap on each side. The lower row, and so the cell, became 14 um wider.
