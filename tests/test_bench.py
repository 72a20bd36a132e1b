"""The library build's benchmark figures (bench.py) on a stand-in build (no simulator): the ngspice
runs counted from the fresh cache's manifests, and the CPU seconds per run, which a fresh
run with no ngspice run at all divides by one."""
import pytest

from zavsat import bench, library

pytestmark = pytest.mark.unit


@pytest.mark.parametrize("n_runs, cpu_s_per_run", [(0, 6.0), (1, 6.0), (3, 2.0)])
def test_bench_library_counts_the_runs_and_divides_the_cpu_by_them(monkeypatch, tmp_path, cfg, n_runs, cpu_s_per_run):
    monkeypatch.setenv("ZAVSAT_CACHE", str(tmp_path / "unused"))      # bench_library sets its own; restored after
    calls = []

    def build_library(c, kit, out):
        import os
        from pathlib import Path
        calls.append(Path(out).name)
        if len(calls) == 1:       # the fresh run fills the cache; the replay adds nothing
            for k in range(n_runs):
                entry = Path(os.environ["ZAVSAT_CACHE"]) / f"{k:02d}" / f"entry{k}"
                entry.mkdir(parents=True)
                (entry / "manifest.json").write_text("{}")
    monkeypatch.setattr(library, "build_library", build_library)
    cpu = iter([10.0, 16.0, 16.0, 16.5])      # children's CPU s before and after each run
    monkeypatch.setattr(bench, "_cpu_children", lambda: next(cpu))
    figures = bench.bench_library(cfg, None)
    assert calls == ["fresh", "replay"]
    assert figures["ngspice_runs"] == n_runs
    assert figures["fresh_cpu_s"] == pytest.approx(6.0) and figures["replay_cpu_s"] == pytest.approx(0.5)
    assert figures["cpu_s_per_run"] == pytest.approx(cpu_s_per_run)


@pytest.mark.unit
def test_bench_prints_and_writes_its_figures_as_one_table(monkeypatch, tmp_path, capsys):
    """`zavsat bench --csv FILE`: the figures in their order, as BENCH lines and as a CSV of
    (figure, value) written through the same DataFrame."""
    from zavsat import bench, cli
    monkeypatch.setattr(bench, "bench_library", lambda cfg, kit: {"runs": 12.0, "cpu_s_per_run": 2.5, "replayed": 0.25})
    out = tmp_path / "bench.csv"
    assert cli.main(["bench", "--csv", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == ["BENCH runs 12", "BENCH cpu_s_per_run 2.5", "BENCH replayed 0.25"]
    assert out.read_text().splitlines() == ["figure,value", "runs,12", "cpu_s_per_run,2.5", "replayed,0.25"]


@pytest.mark.unit
@pytest.mark.parametrize("before", [None, "/somewhere/else"])
def test_a_bench_gives_the_cache_back_as_it_found_it(monkeypatch, before):
    """Each bench runs in a fresh cache of its own and gives ZAVSAT_CACHE back afterwards, set
    or unset as before, also when the block raises."""
    import os
    if before is None:
        monkeypatch.delenv("ZAVSAT_CACHE", raising=False)
    else:
        monkeypatch.setenv("ZAVSAT_CACHE", before)
    with bench._fresh_cache() as cache:
        assert os.environ["ZAVSAT_CACHE"] == cache and os.path.isdir(cache) and not os.listdir(cache)
    assert os.environ.get("ZAVSAT_CACHE") == before
    with pytest.raises(RuntimeError):
        with bench._fresh_cache():
            raise RuntimeError("a failed run")
    assert os.environ.get("ZAVSAT_CACHE") == before
