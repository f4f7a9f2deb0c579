"""Settings that signoff hands a command bench."""

import os
from pathlib import Path

from .errors import MeasureError


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def kit_cells():
    """The kit's SPICE netlist of the sky130_fd_sc_hd cells, for the buffers on PWRUP and CHOP."""
    return Path(setting("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
