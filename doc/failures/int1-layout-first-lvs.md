# Integrator 1 layout: rails shorted, resistor ends swapped

The first extraction of the integrator 1 layout stopped with "the ports VDDA and VSSA are
shorted". The list of channel nets was built as `pins | ports - rails`, in which the difference
binds first, so VDDA and VSSA also got ordinary tracks, and the VSSA track overlapped the VDDA
rail. Fix: the union is taken first, in parentheses.

The next run found four rhigh devices where the schematic has two. R2 is five segments in series,
which end at the top, and the script took its far end from the bottom of the last segment, so
two of the segments were bypassed. Fix: the far end follows the parity of the segment count.
