"""The real-number model with peltick_ctrl in Icarus: its parameters and its counts."""

import re
import shutil
import subprocess
from pathlib import Path

from .errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "peltick_ctrl.sv", ROOT / "model" / "peltick_analog.sv", ROOT / "benches" / "model_tb.sv")
CLK_HZ = 32768.0
PARAMETERS = ("I_PTAT_LOW", "I_PTAT_HIGH", "V_CTAT_LOW", "V_CTAT_HIGH", "C_EFF", "V_OFFSET",
              "V_START", "T_COMP", "T_SWITCH", "T_START")


def parameters_from(point):
    """Model constants from one BlockPoint. C_eff, the offset, start voltage, delay and switch-over are the means of both states."""
    low, high = point.low, point.high
    return {"I_PTAT_LOW": low.i_ptat, "I_PTAT_HIGH": high.i_ptat,
            "V_CTAT_LOW": low.v_ctat, "V_CTAT_HIGH": high.v_ctat,
            "C_EFF": (low.c_eff + high.c_eff) / 2, "V_OFFSET": (low.v_offset + high.v_offset) / 2,
            "V_START": (low.v_start + high.v_start) / 2,
            "T_COMP": (low.t_comp + high.t_comp) / 2, "T_SWITCH": (low.t_switch + high.t_switch) / 2,
            "T_START": point.t_start()}


def model_hz(parameters, chop):
    """The model's frequency in one CHOP state, from its own equation."""
    state = "HIGH" if chop else "LOW"
    swing = parameters[f"V_CTAT_{state}"] + parameters["V_OFFSET"] - parameters["V_START"]
    ramp = parameters["C_EFF"] * swing / parameters[f"I_PTAT_{state}"]
    return 1.0 / (ramp + parameters["T_COMP"] + parameters["T_SWITCH"])


def run_model(folder, parameters, windows=0, gate_ns=500e3, start_ns=1000.0, name="model"):
    """Compile and run the model testbench once. Returns the conversion's COUNT, or a list of
    (COUNT, CHOP) for each test-mode window."""
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    overrides = [f"-Pmodel_tb.{key}={parameters[key]:.9g}" for key in PARAMETERS]
    overrides += [f"-Pmodel_tb.WINDOWS={int(windows)}", f"-Pmodel_tb.GATE_NS={gate_ns:.9g}",
                  f"-Pmodel_tb.START_NS={start_ns:.9g}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image), *overrides,
                               *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise MeasureError(f"vvp exited with {ran.returncode}")
    return read_counts(ran.stdout, windows)


def read_counts(text, windows=0):
    """The counts that model_tb printed. Anything short of the whole run is an error."""
    if "failed" in text:
        raise MeasureError("model_tb: " + next(line for line in text.splitlines() if "failed" in line))
    if windows == 0:
        found = re.findall(r"^count = (\d+)$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"model_tb printed {len(found)} count lines, not one")
        return int(found[0])
    found = re.findall(r"^window_(\d+) = (\d+) chop ([01])$", text, re.M)
    if [int(index) for index, _, _ in found] != list(range(windows)):
        raise MeasureError(f"model_tb printed {len(found)} of {windows} windows")
    return [(int(count), int(chop)) for _, count, chop in found]
