import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError
from peltick_measure.environment import setting


def test_a_setting_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", " 1.8 ")
    assert setting("SIGNOFF_VDD") == "1.8"


@pytest.mark.parametrize("value", [None, "", "   "])
def test_a_missing_setting_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        setting("SIGNOFF_VDD")
