# OTA1 summing node not settled at the end of phase 2

With all the signal charge on the positive input, the net charge step kicks the summing node
by up to 125 mV. The shared tail then steers current away from the other half, and OUTP moves
by up to 160 mV. OUTP only comes back through the common-mode loop, and the summing node error
tracked that slow recovery: 2 mV was left at the end of phase 2 after a step with b = 1.

Cause: the CMFB devices carried about a third of the NMOS current, so the common-mode loop had
little gain and bandwidth.

Fix, in part: the CMFB pair now carries most of the NMOS current (1 um / 2.5 um each, with the
starving NMOS cut to 1.5 um), which brought the error to 1.7 mV. The error is nearly the same
in every cycle with b = 1, so it acts mostly as a gain error. A faster common-mode loop, or a
replica kick on the negative input, is still open.
