import pytest

from zavsat import pipeline
from zavsat.config import load_config
from zavsat.kit import resolve_kit


@pytest.fixture(scope="session")
def cfg():
    return load_config()


@pytest.fixture(scope="session")
def kit():
    return resolve_kit()


@pytest.fixture(scope="session")
def full(cfg, kit, tmp_path_factory):
    """The main job, run afresh (CI gives it an empty simulation cache), with the held-out
    runs on CI's fixed sample (heldout_sweep: its arcs, on its entries) and the direct
    inversion sweep on inversion_sweep's (V_cross of every arc on its entries, the locus of
    its ci_locus_arcs at its ci_local_c and of its ci_locus_misses at theirs)."""
    return pipeline.run_all(cfg, kit, tmp_path_factory.mktemp("run"), inversion_entries=cfg.inversion_ci_entries,
                            heldout_entries=cfg.heldout_ci_entries, heldout_arcs=cfg.heldout_ci_arcs,
                            inversion_locus=cfg.inversion_ci_locus,
                            command="pytest tests (the fixture `full` of tests/conftest.py: CI's fixed sample)")


@pytest.fixture(scope="session")
def run(full):
    return full.spine
