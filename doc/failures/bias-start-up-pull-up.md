# Bias start-up branch held on

A long PMOS pull-up on the start-up sense node still carried 0.14 to 0.7 uA with full gate
drive, which kept the injector on and pushed the constant-gm core to 212 nA instead of 150 nA.

Fix: the sense node is precharged while EN is low and the injector is gated by EN, so the
start-up branch draws no static current once the core runs.
