"""COUNT[11:0] read back from the bit levels that a count deck writes."""

from .errors import MeasureError
from .signals import value_at

CLOCK_HZ = 32768.0
BITS = 12


def read_count(record, when, vdd):
    """COUNT from its bit levels at one time; a bit between 20% and 80% of VDD is no logic level."""
    count = 0
    for bit in range(BITS):
        level = value_at(record.scale, record[f"count{bit}"], when) / vdd
        if 0.2 < level < 0.8:
            raise MeasureError(f"count{bit} sits at {level:.0%} of VDD at {when:.6g} s")
        count |= (level >= 0.8) << bit
    return count
