import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

# the checked-out package, ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


@pytest.fixture
def cases():
    return CASES
