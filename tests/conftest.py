# Test set-up
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawband import cellbench  # noqa: E402

PENDING = ROOT / "signoff" / "pending"


def listed_misses():
    """Names of the tests:miss rows of the pending list."""
    if not PENDING.is_file():
        raise pytest.UsageError(f"{PENDING} is missing")
    names = set()
    for line in PENDING.read_text().splitlines():
        match = re.match(r"tests:miss:(\S+)", line)
        if match and match.group(1) != "*":
            names.add(match.group(1))
    return names


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(name): a case kept as the listed miss tests:miss:NAME while it fails")
    config.addinivalue_line("markers", "spice: runs ngspice")


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        marker = item.get_closest_marker("miss")
        if marker is None:
            continue
        name = marker.args[0]
        if name in misses:
            # Let a listed miss fail its assertion without failing the run. A pass is an error, so that
            # the row gets dropped, and any other exception (a missing tool or file) still fails.
            item.add_marker(pytest.mark.xfail(reason=f"listed miss tests:miss:{name}", strict=True,
                                              raises=AssertionError))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def run_folder(tmp_path):
    """A fresh folder for one ngspice run."""
    return tmp_path / "run"


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set")
    return value


@pytest.fixture(scope="session")
def cellbench_figures(root):
    """Figures of one view of a cell bench at a corner, as `sawband cellbench` stored them.

    A missing, garbled or stale result fails the test that asks for it."""
    def read(bench, corner, view):
        try:
            return cellbench.stored(bench, root, corner, view)
        except cellbench.BenchError as error:
            pytest.fail(str(error), pytrace=False)

    return read


# ngspice runs that the tests share, started with the session
def workers():
    """One worker for each core that this process may run on."""
    return max(1, len(os.sched_getaffinity(0)))


class Background:
    """Runs started in a pool of one ngspice thread a core, each in a run folder of its own.

    A test module lists its independent runs in BACKGROUND, a dict of name to a function of a fresh folder; the
    session starts every run of the modules it collected, and a test takes a result with result(name). A run that
    raised raises again in every test that takes it."""

    def __init__(self, factory, count):
        self.factory = factory
        self.pool = ThreadPoolExecutor(count, thread_name_prefix="ngspice")
        self.jobs = {}
        self.futures = {}
        self.lock = threading.Lock()

    def add(self, jobs):
        for name, job in jobs.items():
            if self.jobs.setdefault(name, job) is not job:
                raise pytest.UsageError(f"two test modules name the background run {name}")

    def start(self, name):
        with self.lock:
            if name not in self.futures:
                if name not in self.jobs:
                    raise KeyError(f"no background run {name}")
                folder = self.factory.mktemp(name)
                self.futures[name] = self.pool.submit(self.jobs[name], folder)
            return self.futures[name]

    def result(self, name):
        return self.start(name).result()


@pytest.fixture(scope="session", autouse=True)
def background(request, tmp_path_factory):
    runs = Background(tmp_path_factory, workers())
    modules = list(dict.fromkeys(item.module for item in request.session.items))
    for module in modules:
        runs.add(getattr(module, "BACKGROUND", {}))
    for name in runs.jobs:
        runs.start(name)
    print(f"background: {len(runs.jobs)} ngspice runs on {workers()} workers")
    yield runs
    runs.pool.shutdown(wait=True, cancel_futures=True)
