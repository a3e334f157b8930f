# OTA gain collapses with fast devices at 1.08 V

At the crossings (make crossings on commit d8badbc, whose OTAs in the gain bench are main's, since the
refresh-time copies added there are off with reset low) the gain bench read 32.8 dB for OTA1 and
31.5 dB for OTA2 with ff devices at 1.08 V and 85 C, against 46 to 48 dB at the fast corner
(1.32 V) and 52 to 58 dB at typical and slow. With ss devices and bcs passives one OTA1 level
found no operating point, so that crossing gave no gain figure at all.

Cause: not analysed yet. At the fast corner the NMOS cascode of OTA1 already keeps only about
0.09 V at the lower end of the +-80 mV window, and 240 mV less supply leaves the stack of four
devices less room still, so the likely cause is a cascode or starving device leaving
saturation. The gain rows were already open at the three corners and stay on the pending list
with these figures.
