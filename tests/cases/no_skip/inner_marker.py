# Input of tests/test_no_skip.py: an inner test carrying a skipif marker, which the
# project's conftest must refuse at collection.
import pytest


@pytest.mark.skipif(True, reason="no tool")
def test_a():
    pass
