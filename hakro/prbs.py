# ==============================================================================
# prbs.py  PRBS generators for the lane and its aggressors
# ==============================================================================
import numpy as np

# name: (order, tap) for x^order + x^tap + 1, so b[n] = b[n - order] ^ b[n - tap]
POLYNOMIALS = {
    "prbs7":  (7, 6),
    "prbs9":  (9, 5),
    "prbs15": (15, 14),
    "prbs23": (23, 18),
    "prbs31": (31, 28),
}

# Each aggressor runs its own sequence, so neither repeats the victim's pattern.
AGGRESSORS = (
    ("prbs9",  0x1FF),
    ("prbs15", 0x2A5B),
)


class Prbs:
    """Fibonacci PRBS whose first `order` output bits are the seed, MSB first."""

    def __init__(self, name, seed=None):
        if name not in POLYNOMIALS:
            raise ValueError(f"unknown sequence {name!r} (known: {', '.join(POLYNOMIALS)})")
        self.name = name
        self.order, self.tap = POLYNOMIALS[name]
        if seed is None:
            seed = (1 << self.order) - 1
        if not 0 < seed < (1 << self.order):
            raise ValueError(f"{name} seed must be 1 to {(1 << self.order) - 1}, got {seed}")
        self.seed = seed

    def bits(self, count):
        """The first count bits as an array of 0 and 1."""
        if count < 0:
            raise ValueError("count must not be negative")
        total = max(count, self.order)
        out = np.empty(total, dtype=np.uint8)
        for index in range(self.order):
            out[index] = (self.seed >> (self.order - 1 - index)) & 1
        for index in range(self.order, total):
            out[index] = out[index - self.order] ^ out[index - self.tap]
        return out[:count]

    @property
    def period(self):
        return (1 << self.order) - 1


def bits(name, count, seed=None):
    return Prbs(name, seed).bits(count)


def aggressor_bits(count):
    """Bit arrays for aggressors 1 and 2."""
    return [Prbs(name, seed).bits(count) for name, seed in AGGRESSORS]
