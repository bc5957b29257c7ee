# ---------------------------------------------------------------------------
# conftest.py  fixtures shared across the test modules
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import harness   # noqa: E402


# A model build costs about 20 CPU s in the compiler, so the tests that run
# the model share one build.
@pytest.fixture(scope="session")
def model_binary(tmp_path_factory):
    return harness.build(tmp_path_factory.mktemp("model"))
