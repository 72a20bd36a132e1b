"""Past one machine: the same jobs on a Dask distributed cluster (here a LocalCluster of
two worker processes) give results identical to the local pool, in the same cache form."""
import pytest

from zavsat import bench
from zavsat.sim import runner


def test_local_cluster_gives_the_local_pools_results(cfg, kit, tmp_path, monkeypatch):
    from distributed import LocalCluster
    monkeypatch.setenv("ZAVSAT_JOBS", "2")
    monkeypatch.setenv("ZAVSAT_CACHE", str(tmp_path / "pool"))
    pool = bench.distributed_sample(cfg, kit)
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        monkeypatch.setenv("ZAVSAT_CACHE", str(tmp_path / "cluster"))
        monkeypatch.setitem(runner.SCHEDULER, "address", cluster.scheduler_address)
        before = runner.STATS["cached"]
        dask = bench.distributed_sample(cfg, kit)
        assert runner.STATS["cached"] == before           # run afresh on the workers
        again = bench.distributed_sample(cfg, kit)         # and replayed from their cache
        runner.close_distributed()
    assert set(pool) == set(dask) == set(again)
    for p in pool:
        for kind in pool[p].KINDS:
            assert (pool[p].table(kind) == dask[p].table(kind)).all()
            assert (again[p].table(kind) == dask[p].table(kind)).all()
    good, bad = runner.verify_cache(tmp_path / "cluster")
    assert good == len(runner.cache_entries(tmp_path / "pool")) and bad == []


@pytest.mark.unit
def test_an_unreachable_scheduler_is_one_error(cfg, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("ZAVSAT_CACHE", str(tmp_path))
    monkeypatch.setitem(runner.SCHEDULER, "address", "tcp://127.0.0.1:9")
    with pytest.raises(runner.SimulationError, match="cannot reach the Dask scheduler"):
        bench.distributed_sample(cfg, kit)
