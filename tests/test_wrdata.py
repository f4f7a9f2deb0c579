import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_names_and_columns():
    record = read_wrdata(CASES / "wrdata_good.dat", ["osc", "chop"])
    assert record.names == ["time", "v(osc)", "chop"]
    assert np.array_equal(record.scale, [0, 1e-9, 2.5e-9, 4e-9])
    assert np.array_equal(record["osc"], [0, 0.9, 1.8, 1.7])
    assert np.array_equal(record["v(osc)"], record["osc"])
    assert np.array_equal(record["chop"], [1.8, 1.8, 0, -1e-3])
    assert record.end == 4e-9


def test_unknown_vector_fails():
    with pytest.raises(MeasureError, match="gate"):
        read_wrdata(CASES / "wrdata_good.dat", ["osc", "gate"])
    record = read_wrdata(CASES / "wrdata_good.dat")
    with pytest.raises(MeasureError):
        record["v(chop)x"]


@pytest.mark.parametrize("name", ["wrdata_empty.dat", "wrdata_header_only.dat", "wrdata_no_header.dat",
                                  "wrdata_text.dat", "wrdata_short_row.dat", "wrdata_backwards.dat",
                                  "wrdata_nan.dat", "wrdata_cut.dat", "wrdata_repeated_name.dat",
                                  "wrdata_absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["osc"])
