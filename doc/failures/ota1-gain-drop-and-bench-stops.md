# OTA1's gain reading fell, and the gain and drift benches stop

In the CI run of commit 3aebe94 the gain bench read 40.9 dB for OTA1 at typical, against
53.5 dB before. Two things changed in between: OTA1's tap sinks were cut from 0.5 to 0.2 uA
(with rhigh lengthened to keep the drops), to bring the supply current back under 16 uA, and
integrator 1 is now simulated from its extracted layout. Which of the two moved the reading is
not yet known. The whole conversions still meet their rows at every corner.

The same run left the gain bench without an operating point at slow, and the drift bench stopped
with "timestep too small" at 13 us at typical and found no operating point at slow. The
conversion and wake-up decks ramp their supplies from zero for the slow operating point and cap
their steps at 5 ns; the gain and drift benches do neither yet.
