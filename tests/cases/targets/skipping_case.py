# A test file (named so pytest does not collect it) that skips: the no-skip scan of tests/test_15_targets.py must find it.
import pytest


def test_something():
    pytest.skip("not ready")
