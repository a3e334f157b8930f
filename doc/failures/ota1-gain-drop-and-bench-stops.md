# OTA1's gain reading fell, and the gain and drift benches stop

In the CI run of commit 3aebe94 the gain bench read 40.9 dB for OTA1 at typical, against
53.5 dB before. Two things had changed in between. OTA1's tap sinks (XMKG, XMKC) went from
0.5/1 um to 0.5/2.5 um, with rhigh lengthened from 49 and 115 um to 120 and 290 um to keep the
drops, and integrator 1 became its extracted layout. The same run found no operating point in the
gain bench at slow, and the drift bench stopped with "timestep too small" at 13 us at typical and
found no operating point at slow.

## Cause of the gain drop

It was the sinks, not the extraction. With the schematic of integrator 1 (`signoff sim
signoff/flocdc.toml gain --corner typ --schematic`) OTA1 read 40.3 dB, against 40.9 dB extracted.
Putting only the old sinks and resistors back into that schematic gave 53.5 dB again.

The longer sinks draw about 0.37 uA each at typical against 0.58 uA before, where the resistors
had been lengthened for a larger cut. The drops grew by half and the PMOS cascode foot sank with
them. Operating points at typical with OUTN 80 mV above rest:

| sinks, rhigh | tap drop | tap to foot | XMPT VDS | XMPIA VDS | XMPCA VDS |
| --- | --- | --- | --- | --- | --- |
| 0.5/1 um, 49 and 115 um | 0.16 V | 0.18 V | 0.18 V | 0.17 V | 0.16 V |
| 0.5/2.5 um, 120 and 290 um | 0.24 V | 0.27 V | 0.24 V | 0.23 V | 0.04 V |

XMPCA was in triode at the upper end of the window, and at slow it had only 14 mV left.

Shortening the resistors alone did not bring all three corners back. With the 0.5/2.5 um sinks
the tap drop is 0.245 V at slow and cold against 0.242 V at typical, while with the old 0.5/1 um
sinks it fell there by about a sixth. Lengths that suited slow starved XMPT at fast, and
the other way round. For example, 80 and 160 um read 53.6, 51.8 and 41.0 dB (typ, slow, fast) on
the schematic, and 100 and 160 um read 52.8, 42.8 and 44.9 dB.

## Fix

The sinks are now OTA2's own devices (0.3/1.5 um). Their drops follow the corners as the old
ones did, and each draws about 0.3 uA at typical, a little less than the 0.5/2.5 um sink. rhigh
is 110 and 190 um. With integrator 1 extracted:

| run | typ | slow | fast |
| --- | --- | --- | --- |
| OTA1 gain, 0.5/2.5 um sinks (mended bench) | 40.3 dB (schematic) | 38.3 dB | 46.3 dB |
| OTA1 gain, 0.3/1.5 um sinks | 52.7 dB | 55.6 dB | 46.2 dB |
| OTA1 phase margin, 0.3/1.5 um sinks | 72.1 deg | 72.7 deg | 71.7 deg |

The supply current at typical went from 15.858 to 15.717 uA (current bench). Fast stays at
46 dB as before the cut. There the NMOS cascode keeps only about 0.09 V at the lower end of the
window, with either sink.

## Bench stops

At slow the gain bench lost one OTA1 level (-20 mV). Dynamic gmin stepping, true gmin stepping,
source stepping and the transient fallback all failed, and the ngspice errors voided the whole
run, so OTA2 had no figure either. The bench now puts 1e-11 S from every node to ground
(`gshunt`), as the mismatch bench does. Every level then converges at every corner, and the
typical readings drop by 0.02 to 0.05 dB.

The drift bench now ramps VDDA from zero over 0.2 us and caps its steps at 5 ns, as the
conversion deck does, and it runs to its end at every corner. On the new sinks it reads a drift of
0.036 mV at typical, 0.0093 mV at slow and 0.26 mV at fast.
