# ==============================================================================
# conftest.py    Shared test fixtures
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from amaxon.kit import KitError, kit_path


@pytest.fixture
def root():
    return Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def transfer_bench(tmp_path_factory):
    """The transfer testbench module set up at tt in a folder of its own.

    A missing tool or model file is returned as a message, so that every
    test fails on it rather than erroring in setup.
    """
    if shutil.which("ngspice") is None:
        return "ngspice is not on the PATH"
    try:
        models = kit_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    except KitError as error:
        return str(error)
    if not models.is_file():
        return f"{models} is missing"

    # Model header and simulator settings, one thread per run
    work = tmp_path_factory.mktemp("bench")
    header = work / "header.spice"
    header.write_text(f".lib {models} tt\n.temp 27\n")
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    bench_path = Path(__file__).resolve().parents[1] / "benches" / "transfer" / "run.py"
    spec = importlib.util.spec_from_file_location("transfer_run", bench_path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.HEADER, bench.WORK, bench.VDD = str(header), work, 3.3
    return bench
