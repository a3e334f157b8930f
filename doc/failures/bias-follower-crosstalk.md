# Reconnection kick crossing between bias lines

The gate charge of a line follower hit by an OTA reconnection disturbed the other OTA's line
through the shared follower gate: VBP2 moved by 4.8 percent 100 ns after OTA1 turned on.

Fix: 0.3 pF on each follower gate node, shorter PMOS followers and twice the current in the
OTA2 PMOS follower. The dips are now 0.2 percent or less at typical.
