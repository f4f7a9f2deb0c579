import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError
from peltick_measure.netlist import mismatch_probe, read_subcircuits

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def test_largest_pmos_in_the_bandgap_last():
    probe = mismatch_probe([CASES / "bgr_large_last.spice", CASES / "analog.spice"])
    assert probe == "@m.xdut.xbgr.xcore.xmba.msky130_fd_pr__pfet_01v8[delvto]"


def test_largest_pmos_in_the_bandgap_first():
    probe = mismatch_probe([CASES / "bgr_large_first.spice", CASES / "analog.spice"])
    assert probe == "@m.xdut.xbgr.xmba.msky130_fd_pr__pfet_01v8[delvto]"


def test_any_mosfet_without_a_bandgap_pmos():
    probe = mismatch_probe([CASES / "bgr_nmos_only.spice", CASES / "analog.spice"])
    assert probe == "@m.xdut.xbgr.xmn.msky130_fd_pr__nfet_01v8[delvto]"


def test_include_and_continuation_are_read():
    found = read_subcircuits([CASES / "bgr_large_last.spice"])
    assert set(found) == {"peltick_bgr", "peltick_core"}
    small = next(params for name, model, params in found["peltick_core"] if name == "xsmall")
    assert small["w"] == "4.5" and small["l"] == "1"


def test_missing_parts_fail():
    with pytest.raises(MeasureError):
        mismatch_probe([CASES / "bgr_large_first.spice"])
    with pytest.raises(MeasureError):
        mismatch_probe([CASES / "absent.spice", CASES / "analog.spice"])
