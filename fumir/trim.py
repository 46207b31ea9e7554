"""Start-up search of the ring's trim code."""

from dataclasses import dataclass, field

TARGET = 50e6
RESIDUAL_LIMIT = 0.7e6
BITS = 5


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    frequency: float
    residual: float
    table: dict = field(default_factory=dict)


def search(measure, target=TARGET, limit=RESIDUAL_LIMIT, bits=BITS):
    """Successive approximation, MSB first, then the nearer of codes c and c + 1.

    measure(code) returns the ring frequency in Hz at that code; a higher code runs faster.
    """
    top = (1 << bits) - 1
    table = {}

    def frequency(code):
        if code not in table:
            table[code] = float(measure(code))
        return table[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) <= target:
            code = trial

    if code < top and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1

    result = TrimResult(code, frequency(code), abs(frequency(code) - target), table)
    if result.residual > limit:
        where = ""
        if code == 0 and result.frequency > target:
            where = ", pinned at code 0 with the ring still fast"
        elif code == top and result.frequency < target:
            where = f", pinned at code {top} with the ring still slow"
        raise TrimError(f"residual {result.residual / 1e6:.3f} MHz at code {code}{where}")
    return result
