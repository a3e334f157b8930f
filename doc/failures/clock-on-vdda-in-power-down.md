# Running clock on a VDDA buffer in power-down

The analog clock went from the CLK pin through its own sg13g2_buf_2 on VDDA, and the clock keeps
running between conversions. At fast the macro drew 104.8 nA in power-down against the
specification's 100 nA, and an ammeter on each block's supply put 40.5 nA of it in that buffer,
33.0 nA in the phase generator, 15.6 nA in the bias and 15.3 nA in the integrators and the
comparator.

The clock is now gated on VDDD by an sg13g2_or2_1 of CLK and RSTI, so the phase generator sees a
clock held high (phase 1, as in wake) whenever the macro is not converting, and no gate on VDDA
toggles in power-down. The phase generator lost its own clock gate and half of its devices with
the same change. The powerdown bench now reads 47.0 nA at fast, 1.5 nA at typical and 0.26 nA at slow. The split
below comes from a copy of its deck with an ammeter in each block's supply, which reads 47.6 nA.

| block (fast, power-down) | before | after |
| --- | --- | --- |
| clock buffer on VDDA | 40.5 nA | none |
| phase generator | 33.0 nA | 20.5 nA |
| bias | 15.6 nA | 11.6 nA |
| integrator 1 | 11.3 nA | 11.3 nA |
| comparator | 2.9 nA | 3.1 nA |
| integrator 2 | 1.1 nA | 1.1 nA |
| total | 104.8 nA | 47.6 nA |
