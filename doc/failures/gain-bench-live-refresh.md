# Gain and mismatch benches held the split gates at the live VGATE

The gain and mismatch benches held each split PMOS gate of OTA1 and OTA2 through 1e12 H at a
B-source that followed VGATE at the operating point being solved. On the chip the gates are
refreshed only while REF is high and then hold that level through the conversion, so the benches
gave the OTA a refresh that follows every output level, which the circuit does not have. The gain
bench also checked the +-80 mV window on OUTN only.

Fix: each bench first solves the refresh state (REF high, integrator in reset with P1 high, as
the wake holds it) and reads VGATE there. The gates are then held at that level, and at 1 mV
above and below it (the settling that the wake must reach), and the worst figure of the three
is kept. The gain bench requires both outputs to reach 75 mV either side of rest and counts only
levels where both stay within 80 mV. The worst picks moved into flocdc/gainsweep.py and
flocdc/mismatch.py, run as post scripts, with unit tests.
