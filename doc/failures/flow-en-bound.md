# Flow: the bound on START to EN counted both port delays

EN follows START and RST_N through gates, so the SDC bounds that path with set_max_delay. Written
as 20 ns, it showed a setup slack of -2970 ns after the clock tree. OpenSTA adds the input delay
of START (1990 ns) to the arrival and subtracts the output delay of EN (1000 ns) from the bound,
exactly as on a clocked path.

Fix: the bound is 3010 ns, which leaves the gates 20 ns, and the SDC says why.
