import copy
import os

# numpy's BLAS runs one thread, as ngspice does; the sizer's small matrices only lose by more
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import pytest

from jerboa import sizer


@pytest.fixture(scope="session")
def sized_design(tmp_path_factory):
    """The sizer's design for the default specification, made once per test run."""
    out = tmp_path_factory.mktemp("sized") / "jerboa_rx.json"
    assert sizer.main(["--specification", str(sizer.SPECIFICATION), "--out", str(out)]) == 0
    return out


def altered(design, table, **sizes):
    """A deep copy of a loaded design with some sizes of one table changed."""
    changed = copy.deepcopy(design)
    changed[table].update(sizes)
    return changed
