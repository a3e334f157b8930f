# Steps and tails when the Vcm replica's wake fingers switch

Adding wake fingers to the Vcm replica first caused steps of up to 23 mV when WAKE fell. A foot
shared by the normal and wake fingers sat 3 to 10 mV higher under four times the current, idle
VCN wake diodes pulled 40 nA through the floating wake foot, and a large wake follower sharing
the gate reference coupled every kick back with a 0.8 us tail.

Fix: the wake fingers have their own follower and reference, switches sit in the sources of the
wake diodes, and the replica-side sources hang on their own diode (PREP) instead of the core's
gate node. The steps are now under 1% at every corner.

The wake fingers were removed later, once a follower pulled Vcm up (see Vcm replica could sink but not source).
