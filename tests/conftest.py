import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


@pytest.fixture
def cases():
    return CASES
