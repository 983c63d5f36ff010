import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def test_unknown_arguments_fail():
    with pytest.raises(model.BenchError):
        model.main(["gains"])
    with pytest.raises(model.BenchError):
        model.main(["gain", "gain"])
