# OTA gate levels creeping in power-down

At slow, a 1.3 pF conversion started after 100 us of power-down read 4057 instead of about 1476.
In power-down RST is high, so the refresh switches of OTA1 stayed closed, and VGATE, GPA and GPB
(about 3.2 pF together) hung on a diode whose sink was off. They crept up by leakage, to 0.77 V
after 99 us. At START the rising Vcm lifted them further, to 1.19 V, and the 0.3 uA sink pulled
them down at about 40 mV/us, so the split gates froze at 0.93 V against a running 0.44 V. At typ
and fast the same creep moved the code by 17 and 44 LSB between START 2 us and 18 us after the
supply ramp. VCASP of both OTAs floated the same way.

Cause: nothing defined these nodes in power-down, and the branch that sets VGATE in the wake was
too slow to forget where it started (0.3 uA through several hundred kohm against 3.2 pF).

Fix: in each OTA, REF high with ON low (power-down only) now holds VGATE, and through the refresh
switches GPA and GPB, at ground, and VCASP at VDDA. The VGATE branch has its own rhigh and runs
only while REF and ON are both high (the wake), at eight times the sink current in OTA1 and four
times in OTA2, with a head switch that cuts it in power-down so the grounded diode draws nothing.
OTA1's VCASP gets five copies of its branch for the wake. At wake-up Vcm lifts the grounded gates
to within about 0.1 V of their level, so the branch starts close. The refresh switches of OTA1
grew from 0.3 to 2 um, because at slow and cold both halves are near threshold at mid-supply and
GPA lagged VGATE by 34 mV when RUN rose.

Tried on the way: holding VGATE at VDDA in power-down. The grounded inputs then rose to Vcm at
wake-up and kicked the gates to 1.47 to 1.49 V, above VDDA, and the sink needed most of the wake
to bring them down at slow.
