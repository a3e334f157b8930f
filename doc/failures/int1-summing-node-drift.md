# Summing-node drift of 0.56 mV at fast

With 10 mV of offset at OTA1's input, the summing node of integrator 1 moves by 0.089 mV over a
conversion at typical but by 0.56 mV at fast (drift bench, the mean of the last 16 samples against
samples 5 to 20), against 0.1 mV.

Cause: not found yet. The PMOS gates hold their refreshed level on 1.5 pF through switches that
see only millivolts, so leakage alone should move them far less. The common-mode steps of OTA1 at
fast (see the note on U1 at fast) are the first suspect.

Not fixed.
