# Stability bench: no operating point in the hold cases

With int1 and int2 instantiated from the cells, the OTA1 integrating case gives its operating
point and margin, but the operating point of the OTA1 hold case (phase 1 with DYN_PD low) fails,
also after the transient fallback, so its margin is not measured and its group fails.

Cause, as far as found: the cells carry nodes that only capacitors and off switches reach (the
PMOS gates on their coupling capacitors, INN on Chold, the Cs2 plates, the comparator hold
plates, the idle OTA2). Each needs a DC path in the testbench. The integrating case converges
with 1e12 H or 1e12 ohm paths on those nodes; the hold case does not yet.

Not fixed.
