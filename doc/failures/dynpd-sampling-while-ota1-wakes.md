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

## Third attempt: where the turn-on charge goes

We probed the circuit of commit eb2b86d (extracted integrator 1, typical) with the conversion deck
as signoff writes it for the current bench, cut to 56 us with START at 20.3 us after 20 us of
power-down, once with DYN_PD high and once low (outside the project). Both runs make the same
bits from 30 to 54 us, so the 13 conversion cycles there compare one to one.

VTOP is not the node that moves. In the cycle at 44 us, at OTA1's turn-on its PMOS starving gate falls within 4 ns and SP
rises by 240 mV in 60 ns, which lifts GPB by 13 mV through the input PMOS and INN by 1.6 mV through
the 1.5 pF coupling capacitor. Then GN rises and SN falls by 140 mV, and the input NMOS pulls INN
down again. Chold is still on Vcm through its switch, so Vcm follows INN both ways, and it is
0.68 mV low when P1 falls. VTOP, which follows Vcm only slowly, and the top plates stay within
0.11 mV of the DYN_PD-low run. The earlier figures compared the top plates with VTOP just after the
P1 edge, which itself kicks VTOP by about 9 mV in both modes.

OTA1 is not settled when P1 falls either. Its dummy output OUTP is 23 mV high, the common-mode loop
holds SN 4.7 mV low, VCASP sits 27 mV above its DYN_PD-low level and decays over about 1.3 us, and
GN is 1.8 mV high. As SN recovers in phase 2, INN follows it through the input NMOS.

| mean of cycles at 30 to 54 us | DYN_PD high | DYN_PD low | difference |
| --- | --- | --- | --- |
| top plates less INN, both just after the P1 fall | 2.516 mV | 1.878 mV | +0.638 mV |
| INN drift through phase 2 | 0.438 mV | 0.040 mV | +0.398 mV |
| SUM less INN at the end of phase 2 | 0.396 mV | 0.343 mV | +0.053 mV |
| sampled top plates less SUM at the end of phase 2 | 1.682 mV | 1.494 mV | +0.188 mV |

The last row is what each cycle integrates beside the charge steps. Over about 3.75 pF of top
plates its difference is 0.7 fC a cycle, about 2 LSB, because the Vcm term and the drift term have
opposite signs and partly cancel. The code difference of this commit over a whole conversion is
not known yet. The 15 LSB above was measured before the wake branches and the new layout.

Two changes were probed with DYN_PD high on the same deck, and neither was kept:

| change | result |
| --- | --- |
| 5 pF reservoir on VCN (four 1.25 pF cap_cmim units in the bias) | VCN charges from its single replica finger and took about 20 us to reach 0.63 V, so Vcm stood near 0.85 V until about 30 us and SUM ended up to 180 mV from INN in the cycles at 30 to 54 us; it would need a wake path of its own |
| Chold and the reset switches on VTOP instead of Vcm (int1's VCM pin on VTOP at the top level) | Vcm at the P1 fall stood 0.26 mV lower than with DYN_PD low instead of 0.68 mV, but the top plates less INN after the P1 fall read 0.71 mV against 1.04 mV expected with DYN_PD low (1.88 mV less the 0.84 mV by which VTOP sits above Vcm; the DYN_PD-low run was not made), and the drift term stayed at 0.43 mV, so both terms now push the same way |

A larger Vcm reservoir would shrink only the first term, and a reservoir on VTOP has nothing to
correct, since VTOP does not move. With the first term gone the drift term is left alone, and the difference changes sign
rather than vanishing. The drift comes from OTA1's own settling (its output common mode, SN and
VCASP), which lies inside the drawn integrator 1, so the next fix belongs there.
