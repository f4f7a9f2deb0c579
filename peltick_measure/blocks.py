"""Runs of the three analog leaves with the ramp current probed, and the model's terms from them."""

import dataclasses
from pathlib import Path

from . import signals
from .errors import MeasureError
from .ramp import RampTerms, ramp_terms
from .sweep import Timing, check_log, deck, run_ngspice
from .wrdata import read_wrdata

# peltick_analog as in ip/peltick_analog.spice, with a 0 V source in the IPTAT line
CIRCUIT = ("xbgr vdd 0 pwrup chop ngate ngate vctat iptat vgc peltick_bgr",
           "viptat iptat iramp 0",
           "xcomp vdd 0 pwrup chop vc vctat vgc trip peltick_comp",
           "xramp vdd 0 pwrup iramp vc trip osc peltick_ramp")
VECTORS = ("v(osc)", "v(chop)", "v(pwrup)", "v(vc)", "v(vctat)", "v(trip)", "i(viptat)")
NAMES = ["osc", "chop", "pwrup", "vc", "vctat", "trip", "i(viptat)"]


@dataclasses.dataclass(frozen=True)
class BlockPoint:
    """Both CHOP states of one run, and the time from PWRUP to the first OSC rise."""

    low: RampTerms
    high: RampTerms
    low_hz: float
    high_hz: float
    first_osc: float

    def t_start(self):
        """PWRUP to the first ramp, so that the model's first OSC rise lands where the transistors' does."""
        return self.first_osc - (self.low.model_period() - self.low.t_switch)


def measure(record, run, timing):
    time = record.scale
    stop = timing.stop(run.temp)
    if record.end < stop * (1 - 1e-6):
        raise MeasureError(f"{record.path.name} ends at {record.end:.4g} s, short of {stop:.4g} s")
    level = run.supply / 2
    rises = signals.crossings(time, record["chop"], level, rising=True)
    if len(rises) != 1 or abs(rises[0] - timing.toggle(run.temp)) > 50e-9:
        raise MeasureError(f"{record.path.name}: CHOP must rise once, at {timing.toggle(run.temp):.4g} s")
    toggle = float(rises[0])
    windows = ((timing.settle_start, toggle - timing.guard), (toggle + timing.settle_toggle, record.end))

    terms, freqs = [], []
    for start, end in windows:
        terms.append(ramp_terms(time, record["vc"], record["vctat"], record["trip"], record["i(viptat)"],
                                run.supply, start, end))
        freqs.append(signals.frequency(time, record["osc"], level, start, end, timing.least))
    powerup = signals.first_edge(time, record["pwrup"], level)
    first_osc = signals.first_edge(time, record["osc"], level, after=powerup) - powerup
    return BlockPoint(terms[0], terms[1], freqs[0], freqs[1], first_osc)


def simulate(folder, runs, includes, timing=Timing(), name="blocks"):
    """Write the deck into folder, run ngspice there once, and measure every run.

    Returns the points by run name and the CPU seconds of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        (folder / f"{run.name}.dat").unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(runs, includes, timing, title="peltick_analog leaves, ramp current probed",
                         circuit=CIRCUIT, vectors=VECTORS))
    output, cpu = run_ngspice(folder, path, name)
    check_log(output, runs)
    points = {}
    for run in runs:
        record = read_wrdata(folder / f"{run.name}.dat", NAMES)
        try:
            points[run.name] = measure(record, run, timing)
        except MeasureError as error:
            raise MeasureError(f"{record.path.name}: {error}") from None
    return points, cpu
