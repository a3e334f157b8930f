# Benches reading a refresh level that no longer exists

Once the VGATE branch of each OTA ran only in the wake, the stability bench at typical gave no
margin for OTA1's reset case and for OTA2's integrate and hold cases (schematic, commit 20d84b9),
where the same bench on main met all four rows.

Cause: the gain, mismatch and stability benches hold each split gate through 1e12 H at VGATE plus
the move of its input. With REF low VGATE is no longer driven, so the operating point read a
floating node.

Fix: each of these benches now takes the refresh level from a copy of the OTA held in its wake
state (REF and ON high, inputs at Vcm, outputs joined). In the stability bench's reset cases the
OTA refreshes its own gates, so there the held level is its own VGATE. OTA2's cases and OTA1's
integrate and hold cases then met their rows at typical again.

Still open: OTA1's reset case finds an operating point with both outputs at 1.15 V and Vcm at
0.17 V, with the copy's VGATE or the OTA's own as the held level, and a nodeset on Vcm, the
outputs and VGATE led to the same point. Main's cells give 77.1 degrees there.
