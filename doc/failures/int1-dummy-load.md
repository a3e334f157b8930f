# Integrator 1 dummy load slowed the positive output

The positive output of OTA1 first carried a 3.5 pF dummy equal to the negative output's load.
With all the charge on the positive input, OUTP is moved only by the tail current that the
kick steers away from its half, and it comes back only through the common-mode loop. With
3.5 pF that took about 0.4 us per time constant, and the summing node was still 1.7 mV off at
the end of phase 2 (run with ideal phase and bias sources, typical).

Fix: the dummy is now 0.5 pF. The same run leaves between -0.06 and +0.11 mV at the end of
phase 2.
