# Stability bench: the wake level of the split gates was not read

The first run of the stability bench with the split gates held at the wake level printed
"RHS ... invalid" and ran every case at the default level of 0.5 V. Two things went wrong:

- The extracted integrator 1 names VGATE `xint1.xota_vgate`. signoff renames such probes on
  element lines, but not inside a `v()` in the control block with the case's instance in front.
- The level was kept with `let`, and a vector belongs to the plot that made it, so after the next
  `reset` and analysis it was gone.

Fix: each loop subcircuit copies VGATE to a local node `vgate` with a B-source on an element line,
the control block reads `v(CASE.vgate)`, and the level is kept in a shell variable with `set`.
