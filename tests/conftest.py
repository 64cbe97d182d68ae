# Shared test fixtures

import pytest

from elskew import config, kit


@pytest.fixture(scope="session")
def cfg():
    return config.load()


@pytest.fixture(scope="session")
def kit_library(cfg, tmp_path_factory):
    # read once per test run into a fresh cache, because the first read takes about 7 s
    print("read kit Liberty at tt")
    return kit.read_library(cfg, "tt", cache_dir=tmp_path_factory.mktemp("kit"))
