"""Temperature sweeps of peltick_analog in one ngspice process, each transient with one CHOP toggle."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import signals
from .errors import MeasureError
from .wrdata import read_wrdata

# Design frequencies, used only to size each transient.
DESIGN_HZ = ((-40.0, 2.0e6), (27.0, 3.0e6), (125.0, 4.5e6))
BUFFER = "sky130_fd_sc_hd__buf_2"
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"no such command|could not find a valid modelname|unable to open|cannot open|undefined parameter|"
                    r"too (few|many) parameters|is not a valid|unknown subckt|unknown model", re.I | re.M)


def design_hz(temp):
    temps, freqs = zip(*DESIGN_HZ)
    logs = np.log(freqs)
    if temp <= temps[0]:
        slope = (logs[1] - logs[0]) / (temps[1] - temps[0])
        return float(np.exp(logs[0] + slope * (temp - temps[0])))
    if temp >= temps[-1]:
        slope = (logs[-1] - logs[-2]) / (temps[-1] - temps[-2])
        return float(np.exp(logs[-1] + slope * (temp - temps[-1])))
    return float(np.exp(np.interp(temp, temps, logs)))


@dataclasses.dataclass(frozen=True)
class Timing:
    """How long each CHOP state runs: a settling time, then enough time for periods whole periods.

    Each run starts powered down, so its operating point is a real DC solution, and PWRUP rises
    at powerup. Over CI's corners and samples, the crossings and ten samples at ff, 1.9 V with
    high R and C, every run's pairs of periods stay within 0.02% of their final value from 3.1 us
    after PWRUP at the latest (tt sample 2 at -10 C), so the first state is counted from
    settle_start, 0.9 us later than that.

    The toggle swaps the OTA and branch-source errors. VG moves by about 2.7 mV, overshoots by
    under 0.1 mV and settles with a time constant of 0.15 to 0.27 us. Two periods counted from
    the first edge 1.2 us after the toggle were within 0.017% of the final frequency at every
    corner and crossing and in the slow samples of seed 7 (the same long runs), so settle_toggle
    is 1.5 us.

    The counting time gives periods whole periods down to slowest times the design frequency.
    A mismatch sample at slow and -40 C can run below that in one CHOP state, so a state is still
    measured from as few as least periods. The first state stops counting guard before the
    toggle, because the toggle can move an edge that it meets.

    Each counted state must have settled. Its frequency over the second half of its periods may
    differ from that over the first half by at most drift_limit. Settled states read up to 0.03%
    from the simulator's edge timing alone, both in windows of these lengths slid along the same
    long runs and in the CI corners and samples, and longer windows did not lower that floor.
    """

    powerup: float = 0.1e-6
    settle_start: float = 4.0e-6
    settle_toggle: float = 1.5e-6
    periods: int = 4
    least: int = 2
    slowest: float = 0.7
    step: float = 5e-9
    edge: float = 1e-9
    guard: float = 20e-9
    drift_limit: float = 5e-4

    def counting(self, temp):
        """Whole nanoseconds, so the deck holds the same times that the measurement expects."""
        return math.ceil((self.periods + 1) / (self.slowest * design_hz(temp)) * 1e9) * 1e-9

    def toggle(self, temp):
        return self.settle_start + self.counting(temp)

    def stop(self, temp):
        return self.toggle(temp) + self.settle_toggle + self.counting(temp)


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    temp: float
    supply: float

    def __post_init__(self):
        if not re.fullmatch(r"[a-z]\w*", self.name):
            raise MeasureError(f"a run name must be a plain lower-case word, not {self.name!r}")


@dataclasses.dataclass
class Point:
    run: Run
    low_hz: float
    high_hz: float
    counted: int = 0
    probe: float = math.nan
    low_drift: float = math.nan
    high_drift: float = math.nan

    @property
    def freq_hz(self):
        return (self.low_hz + self.high_hz) / 2

    @property
    def offset(self):
        """CHOP high against CHOP low, as a share of the mean."""
        return (self.high_hz - self.low_hz) / self.freq_hz


@dataclasses.dataclass
class Sweep:
    points: dict
    notes: list
    cpu_seconds: float
    simulated_periods: float

    def __getitem__(self, name):
        return self.points[name]

    def settling(self):
        """The drift of largest size over every run and CHOP state, with its run name and state."""
        return worst_drift(self.points.values())


def worst_drift(points):
    found = [(value, point.run.name, state) for point in points
             for state, value in (("low", point.low_drift), ("high", point.high_drift))]
    if not found:
        raise MeasureError("no counted state to judge for settling")
    if unknown := [f"{name} CHOP {state}" for value, name, state in found if not math.isfinite(value)]:
        raise MeasureError(f"no settling figure for {', '.join(unknown)}")
    return max(found, key=lambda item: abs(item[0]))


def check_settled(points, limit):
    """Raise unless every counted state drifts by at most limit (a share)."""
    value, name, state = worst_drift(points)
    if not abs(value) <= limit:
        raise MeasureError(f"{name}: the frequency with CHOP {state} moved by {100 * value:+.4f}% from the first half "
                           f"of its counted periods to the second, more than {100 * limit:.4f}%, so it had not settled")


def drift(edges):
    """Frequency over the last half of the periods between edges against that over the first half, as a share.

    With an odd count the middle period belongs to neither half."""
    edges = np.asarray(edges, dtype=float)
    half = (len(edges) - 1) // 2
    if half < 1:
        raise MeasureError(f"{len(edges)} edges hold no two halves to compare")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and rising")
    first = half / (edges[half] - edges[0])
    last = half / (edges[-1] - edges[-1 - half])
    return 2 * (last - first) / (last + first)


ANALOG = ("xdut vdd 0 pwrup chop osc peltick_analog",)


def deck(runs, includes, timing, probe=None, title="peltick_analog temperature sweep", circuit=ANALOG,
         vectors=("v(osc)", "v(chop)")):
    """One deck that runs every Run in order, writing <name>.dat with the vectors for each.

    circuit holds the instance lines, between PWRUP and CHOP (from kit buffers) and the supply vdd.
    """
    if not runs:
        raise MeasureError("a sweep needs at least one run")
    if len({run.name for run in runs}) != len(runs):
        raise MeasureError("two runs share a name")
    first = runs[0]
    lines = [f"* {title}",
             "* At the default reltol the OSC edges land on whole time steps, which moves f by 0.1%.",
             "* At trtol 3 or more a step can pass over a whole TRIP pulse, with the select flip-flop toggled.",
             ".options reltol=1e-4 trtol=2",
             *includes, "",
             "* supplies, PWRUP and CHOP",
             f"vana vdd 0 {first.supply:g}",
             f"vlogic vlogic 0 {first.supply:g}",
             f"vpwrup pwrup_in 0 {_pulse(first.supply, timing.powerup, timing.edge)}",
             f"vchop chop_in 0 {_pulse(first.supply, timing.toggle(first.temp), timing.edge)}",
             "",
             "* PWRUP and CHOP through kit buffers on the logic supply",
             f"xpwrup pwrup_in 0 0 vlogic vlogic pwrup {BUFFER}",
             f"xchop chop_in 0 0 vlogic vlogic chop {BUFFER}",
             *circuit,
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(vectors)]
    for run in runs:
        lines += ["",
                  f"* {run.name}: {run.temp:g} C, {run.supply:g} V",
                  f"alter vana dc={run.supply:g}",
                  f"alter vlogic dc={run.supply:g}",
                  f"alter @vpwrup[pulse] = [ {_pulse(run.supply, timing.powerup, timing.edge, bare=True)} ]",
                  f"alter @vchop[pulse] = [ {_pulse(run.supply, timing.toggle(run.temp), timing.edge, bare=True)} ]",
                  f"option temp={run.temp:g}",
                  f"tran {timing.step:g} {timing.stop(run.temp):.12g}",
                  f"wrdata {run.name}.dat " + " ".join(vectors)]
        if probe:
            lines += [f"let probe_{run.name} = {probe}", f"print probe_{run.name}"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _pulse(level, start, edge, bare=False):
    """One rising edge that stays high for the rest of the run."""
    values = f"0 {level:g} {start:.12g} {edge:g} {edge:g} 1 2"
    return values if bare else f"pulse({values})"


def measure(record, run, timing):
    """Frequency and drift in each CHOP state, each counted after its settling time."""
    time, osc, chop = record.scale, record["osc"], record["chop"]
    stop = timing.stop(run.temp)
    if record.end < stop * (1 - 1e-6):
        raise MeasureError(f"{record.path.name} ends at {record.end:.4g} s, short of {stop:.4g} s")
    level = run.supply / 2

    # the one CHOP rise
    rises = signals.crossings(time, chop, level, rising=True)
    falls = signals.crossings(time, chop, level, rising=False)
    if len(rises) != 1 or len(falls):
        raise MeasureError(f"{record.path.name}: CHOP must rise exactly once and never fall "
                           f"({len(rises)} rises, {len(falls)} falls)")
    rise = float(rises[0])
    if abs(rise - timing.toggle(run.temp)) > 50e-9:
        raise MeasureError(f"{record.path.name}: CHOP rose at {rise:.4g} s, not at {timing.toggle(run.temp):.4g} s")

    windows = [(timing.settle_start, rise - timing.guard), (rise + timing.settle_toggle, record.end + 1e-12)]
    freqs, drifts, counted = [], [], []
    try:
        for start, stop in windows:
            freqs.append(signals.frequency(time, osc, level, start, stop, timing.least))
            edges = signals.edges_in(time, osc, level, start, stop)
            drifts.append(drift(edges))
            counted.append(len(edges) - 1)
    except MeasureError as error:
        raise MeasureError(f"{record.path.name}: {error}") from None
    return Point(run, *freqs, min(counted), low_drift=drifts[0], high_drift=drifts[1])


def check_log(text, runs):
    """Raise on any ngspice error, on an operating point that needed the transient fallback, or
    when the analyses were not the runs asked for. Returns notes."""
    if found := [line.strip() for line in text.splitlines() if ERRORS.search(line)]:
        raise MeasureError("ngspice: " + "; ".join(found[:3]))
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temps) != len(runs) or any(abs(temp - run.temp) > 1e-6 for temp, run in zip(temps, runs)):
        raise MeasureError(f"ngspice ran {len(temps)} analyses at {temps}, not the {len(runs)} asked for")
    if "Transient op" in text:
        raise MeasureError("an operating point converged only through the transient fallback, "
                           "so a run did not start from the powered-down state")
    return []


def probes(text, runs):
    values = {}
    for run in runs:
        match = re.search(rf"^probe_{run.name} = (\S+)", text, re.M)
        if not match:
            raise MeasureError(f"ngspice printed no probe_{run.name}")
        values[run.name] = float(match[1])
    return values


def simulate(folder, runs, includes, timing=Timing(), probe=None, name="sweep"):
    """Write the deck into folder, run ngspice there once, and measure every run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        (folder / f"{run.name}.dat").unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(runs, includes, timing, probe))

    output, cpu = run_ngspice(folder, path, name)
    notes = check_log(output, runs)

    values = probes(output, runs) if probe else {}
    points = {}
    for run in runs:
        record = read_wrdata(folder / f"{run.name}.dat", ["osc", "chop"])
        points[run.name] = measure(record, run, timing)
        points[run.name].probe = values.get(run.name, math.nan)
    simulated = sum(point.freq_hz * timing.stop(point.run.temp) for point in points.values())
    return Sweep(points, notes, cpu, simulated)


def run_ngspice(folder, path, name):
    """Run one deck in batch mode in folder. Returns the log with stderr after it, and the CPU seconds."""
    # A run outside signoff needs the kit's start-up settings.
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    # stdout and stderr apart, so a message can never split a printed number
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status):
        raise MeasureError(f"ngspice exited with {os.waitstatus_to_exitcode(status)}; see {log}")
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    return text, usage.ru_utime + usage.ru_stime
