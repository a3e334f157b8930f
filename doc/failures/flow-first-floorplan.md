# Flow: controller core too small to route

The first flow run placed the controller's 776 cells in a 110 um core, which they filled to 79%.
The detailed router still reported 272 violations partway through its passes when the run was
stopped. Synthesis gives about 9,200 um2 of cells (46 registers and the two accumulators' adders),
far more than the plan's small controller suggested.

Fix: the core is now 160 um by 155 um (37% utilization) inside a 200 um die, with the placement
density at 0.5. The router then ended its fifth pass with no violation.
