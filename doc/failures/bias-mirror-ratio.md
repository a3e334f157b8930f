# NMOS mirrors off by 26 to 50 percent

NMOS mirrors taken straight from the weak-inversion core diode gave currents 26 to 50 percent
above their ratio. Narrow-width effect (6 um against 2 um gave 4.4 times instead of 3) and
drain-induced barrier lowering were the causes.

Fix: a separate mirror master in moderate inversion (l = 8 um), with every ratio made of
identical fingers.
