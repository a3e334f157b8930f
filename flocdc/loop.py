"""Ideal second-order incremental loop of flocdc."""


def modulate(mu, cycles=128, a1=1.0, a2=1.0, c1=1.5):
    """Return the bits of one conversion at input density mu, integrators reset."""
    u1 = 0.0
    u2 = 0.0
    bits = []
    for _ in range(cycles):
        u2 += a2 * u1
        bit = 1 if c1 * u1 + u2 > 0 else 0
        u1 += a1 * (mu - bit)
        bits.append(bit)
    return bits
