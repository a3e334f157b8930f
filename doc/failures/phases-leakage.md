# Long-channel NMOS leak more in this kit

The phase generator's delay stages first used long-channel NMOS receivers. At fast (ff, 85 C)
a 0.15 um / 2 um NMOS leaks 4.7 nA when off, against 0.5 nA at 0.13 um, and 2.5 nA through its
gate when on, so the cell draws 29.7 nA in power-down at fast.

Open: long L is kept for PMOS only where leakage matters; stacked off devices in the output
drivers are the next step.
