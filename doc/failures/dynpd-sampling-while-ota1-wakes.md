# DYN_PD moved the code: Chold and the top plates sampled while OTA1 woke

The 1.3 pF conversion at typical read 1926 with DYN_PD high and 1890 with it low (current bench,
commit 692a8c3), against the 3 LSB that the dynpd_code_delta row allows. Chold and the top plates
left Vcm and VTOP on the P1 edge at the CLK fall, which is also the edge that turns OTA1 on, while
its NMOS starving gate still rose for 17 to 60 ns.

Fix: P1 now falls about 95 ns after OTA1ON rises, and P2, STEP and the bench excitation moved with
it. The phase generator's first stage has a 30 ns rising and a 95 ns falling delay (a PMOS from
CLK charges its ramp, and a low-threshold receiver reads the falling ramp late), so phase 2 stays
above 0.9 us and OTA1 is on no longer than before. A first version (commit 1d2c89a) charged that
ramp from VDDA and raised the supply current to 16.002 uA, with a code difference of 11 LSB.
Charging it from CLK, on the controller's supply, brought the current to 15.867 uA.

| corner | P1 fall after OTA1ON | phase 2 | non-overlap | phases bench |
| --- | --- | --- | --- | --- |
| typical | 95.3 ns | 911.9 ns | 24.28 ns | commit 1e31040 |
| slow | 97.2 ns | 922.3 ns | 27.69 ns | commit 1e31040 |
| fast | 96.8 ns | 902.9 ns | 21.52 ns | commit 1e31040 |

The current bench at typical (commit 1e31040) then read 1905 and 1890: 15 LSB, still a miss.

Remaining cause, from a 44 us run of the conversion deck with DYN_PD high and low (outside the
project, cycles 4 to 20): OTA1 is on by the time P1 falls, but its turn-on still disturbs the
sampled levels.

| at the P1 fall and through phase 2 | DYN_PD high | DYN_PD low |
| --- | --- | --- |
| top plates against VTOP just after P1 falls | +2.49 mV | -0.42 mV |
| INN (Chold) against Vcm just after P1 falls | -0.59 mV | +0.05 mV |
| INN drift from the P1 fall to the end of phase 2 | +1.51 mV | -0.07 mV |
| SUM1 at the end of phase 2 less the sampled top plates | -3.15 mV | -1.79 mV |

The difference of 1.36 mV over about 3.75 pF of top plates is about 5 fC a cycle, or 14 LSB, which
accounts for the 15 LSB. VTOP has not recovered from OTA1's turn-on within 95 ns, and INN, which
couples to OTA1's PMOS gate GPB through 1.5 pF, keeps moving through phase 2 while OTA1's internal
nodes settle. No fix is in yet: a stiffer VTOP, or a longer wait before P1 falls (which costs OTA1
on-time and phase 2), are the candidates.
