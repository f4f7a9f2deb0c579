import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))

from budget import TEMPS, budget, count_c, figures, tag  # noqa: E402

from peltick_measure import Curve, MeasureError  # noqa: E402

# ln f rising 0.5% per C, zero at 27 C
CURVE = Curve([-0.135, 0.005], 2.7e6)


def log(folder, errors, freqs):
    folder.mkdir(parents=True)
    lines = [f"trimmed_c_{tag(temp)} = {error}\nfreq_mhz_{tag(temp)} = {freq}" for temp, error, freq in zip(TEMPS, errors, freqs)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder / "command.log"


def test_count_size():
    # 2.7 MHz over two CLK periods is 164.8 counts, and 0.5% per C makes one count 1.214 C
    assert count_c(CURVE, 27.0, 2.7e6) == pytest.approx(1 / (2.7e6 * 2 / 32768 * 0.005), rel=1e-3)
    assert count_c(CURVE, 27.0, 5.4e6) == pytest.approx(count_c(CURVE, 27.0, 2.7e6) / 2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_sums_at_one_temperature(tmp_path, order):
    errors = [0.1, 0.2, 0.1, 0.0, 0.3, 0.5, 1.0, -2.5][::order]
    freqs = [2.0, 2.3, 2.5, 2.7, 3.0, 3.5, 4.0, 4.5][::order]
    points = figures(log(tmp_path / "run", errors, freqs))
    total, temp, error, count = budget(points, CURVE, 0.1, 0.05, 0.6)
    sums = {t: abs(e) + count_c(CURVE, t, f * 1e6) * 1.25 + 0.6 for t, e, f in zip(TEMPS, errors, freqs)}
    assert temp == max(sums, key=sums.get)
    assert total == pytest.approx(sums[temp], rel=1e-9)
    assert error == pytest.approx(abs(errors[TEMPS.index(temp)]))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path / "absent" / "command.log")
    path = log(tmp_path / "short", [0.1] * 7, [2.7] * 7)
    with pytest.raises(MeasureError):
        figures(path)
    path = log(tmp_path / "garbled", [0.1] * 7 + ["nan?"], [2.7] * 8)
    with pytest.raises(MeasureError):
        figures(path)
