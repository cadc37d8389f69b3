from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    """Write named columns in the layout of ngspice wrdata with wr_singlescale."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


@pytest.fixture
def cases():
    return CASES
