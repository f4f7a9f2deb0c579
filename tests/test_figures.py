import pytest

from peltick_measure import MeasureError
from peltick_measure.figures import read_figures


def test_figures_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("note: settle_us is not here = 3\nsettle_us = 1.25\ninjector_pa = -0.0100\ncount = 91\n")
    assert read_figures(path, ["count", "settle_us"]) == {"count": 91.0, "settle_us": 1.25}


@pytest.mark.parametrize("text", ["", "settle_us = fast\n", "settle_us = 1.0\nsettle_us = 2.0\n",
                                  "settle_us = nan\n", "settle_us=1.0\n"])
def test_figures_garbled(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_figures(path, ["settle_us"])


def test_figures_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "absent.log", ["settle_us"])
