from pathlib import Path

import docutils.core
import docutils.utils
import pytest

DOC = Path(__file__).resolve().parent.parent / "doc"


@pytest.mark.parametrize("name", ["design_review.rst", "review_runs.rst"])
def test_review_documents_parse(name):
    # a malformed table or list is an error, not a warning that leaves the text as it was
    try:
        docutils.core.publish_doctree((DOC / name).read_text(),
                                      settings_overrides={"report_level": 5, "halt_level": 2})
    except docutils.utils.SystemMessage as error:
        pytest.fail(f"{name}: {error}")
