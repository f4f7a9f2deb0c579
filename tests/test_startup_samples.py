import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))

from startup_samples import samples, summary  # noqa: E402

from peltick_measure import MeasureError  # noqa: E402


def sample(folder, name, text):
    run = folder / "spec" / "startup" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_samples_by_corner(tmp_path):
    sample(tmp_path, "fs_cold", "settle_us = 9.0\n")
    sample(tmp_path, "fs_cold_sample_160001", "settle_us = 5.25\ninjector_pa = 0.0100\n")
    sample(tmp_path, "fs_cold_sample_160002", "settle_us = 1.5\n")
    sample(tmp_path, "ff_cold_sample_160001", "settle_us = 2.5\n")
    found = samples(tmp_path)
    assert found == {"fs_cold": [5.25, 1.5], "ff_cold": [2.5]}


@pytest.mark.parametrize("times", [[5.25, 1.5, 2.1], [2.1, 1.5, 5.25]])
def test_summary_in_both_orders(times):
    assert summary(times) == "3 samples, 1.50 to 5.25 us, 1 over 5 us, 2 over 2 us"


@pytest.mark.parametrize("text", ["", "settle_us = fast\n", "settle_us = 1.0\nsettle_us = 2.0\n"])
def test_garbled_sample(tmp_path, text):
    sample(tmp_path, "tt_sample_1", text)
    with pytest.raises(MeasureError):
        samples(tmp_path)


def test_no_samples(tmp_path):
    sample(tmp_path, "tt", "settle_us = 1.0\n")
    with pytest.raises(MeasureError):
        samples(tmp_path)
    with pytest.raises(MeasureError):
        samples(tmp_path / "absent")
