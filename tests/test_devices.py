"""Mission item 1 on the fixed sample: the whole device grid in ngspice (CI runs it all),
extraction, temperature coefficients with residuals, kit spec, playback and surfaces."""
import csv
import math

import pytest

from zavsat import cli, devices
from zavsat.devices import report as devreport

SPEC_ROWS = {f"{k}{p}{g}" for p in "NP" for k, g in (("VT", "10x013"), ("VT", "10x10"), ("VT", "015x013"),
                                                   ("IDS", "013"), ("IOFF", "013"), ("DIBL", "013"),
                                                   ("SS", "013"), ("BVDSS", "013"), ("LEFF", "013"))} | \
    {"WEFFN015", "WEFFP015"}


@pytest.fixture(scope="module")
def ds(run):
    return run.devices


def test_the_whole_grid_is_extracted(cfg, ds):
    g = cfg.device_grid
    want = {(pol, w, l, t) for pol in "np" for w in g.widths_um for l in g.lengths_um for t in g.temperatures_c}
    assert {(p.polarity, p.w_um, p.l_um, p.temperature_c) for p in ds.points} == want
    for p in ds.points:
        assert len(p.ieff_a_per_um) == len(g.supplies_v) and all(x > 0 for x in p.ieff_a_per_um)
        assert p.fit_worst_ieff_rel < 0.05, p.key.label     # the per-point drive fit


def test_every_kit_spec_row_of_the_grid_inside_its_range(ds):
    rows = {r.name: r for r in ds.spec_rows}
    assert set(rows) == SPEC_ROWS
    for r in rows.values():
        print(r.gate().line(), f"deviation {r.deviation}")
    assert all(r.gate() for r in rows.values()), [r.gate().line() for r in rows.values() if not r.gate()]


def test_every_coefficient_has_its_residual_and_150C_error(cfg, ds):
    fitted = tuple(t for t in cfg.device_grid.temperatures_c
                   if cfg.model_temperature_range_c[0] <= t <= cfg.model_temperature_range_c[1])
    assert len(fitted) >= 3
    names = set()
    for c in ds.coefficients:
        names.add(c.name)
        assert c.temperatures_c == fitted
        assert math.isfinite(c.rms_residual) and math.isfinite(c.worst_residual)
        assert set(c.outside) == {150.0}
    for want in ("vt_v", "ss_mv_per_dec", "mu_cm2_per_vs", "vsat_cm_per_s", "ec_v_per_um", "idsat_ua_per_um"):
        assert want in names
    assert len([n for n in names if n.startswith("ieff_")]) == len(cfg.device_grid.supplies_v)


def test_threshold_falls_and_mobility_falls_with_temperature(ds):
    for m in ds.models.values():
        c = m.coefficients()
        assert -2e-3 < c["dvt_dt_v_per_k"] < -2e-4
        assert c["mu_exp"] > 0


def test_model_follows_the_transistor_from_27_to_125C(cfg, ds):
    # Ieff(125 C)/Ieff(27 C) at 1.08 V, model against the transistor
    for pol, m in ds.models.items():
        p27, p125 = (ds.point(pol, m.reference_w_um, m.reference_l_um, t) for t in (27.0, 125.0))
        tr = p125.ieff_at(1.08) / p27.ieff_at(1.08)
        mo = float(m.ieff(1.08, 125.0) / m.ieff(1.08, 27.0))
        print(f"{m.device}: Ieff(125 C)/Ieff(27 C) at 1.08 V: transistor {tr:.4f}, model {mo:.4f}")
        assert mo == pytest.approx(tr, rel=cfg.playback_ieff_in_sample_rel)


def test_playback_holds_out_a_width_a_length_and_a_temperature(cfg, ds):
    ds_cfg = cfg.device_sweep
    held = [p for p in ds.playback if p.held_out and "extrapolated" not in p.held_out]
    assert {p.w_um for p in held} >= {ds_cfg.playback_holdout_w_um}
    assert {p.l_um for p in held} >= {ds_cfg.playback_holdout_l_um}
    assert {p.temperature_c for p in held} >= {ds_cfg.playback_holdout_t_c}
    for m in ds.validation.values():
        assert ds_cfg.playback_holdout_w_um not in m.widths_um
        assert ds_cfg.playback_holdout_l_um not in m.lengths_um
        assert ds_cfg.playback_holdout_t_c not in m.fit_temperatures_c
    for p in ds.playback:
        print(f"playback {p.device} {p.w_um:g}x{p.l_um:g} {p.temperature_c:g} C held out [{p.held_out}]: "
              f"worst Id {p.worst_id_rel:.3f}, worst Ieff {p.worst_ieff_rel:.3f}")
    inside = [p for p in ds.playback if not p.held_out]
    assert inside and max(p.worst_ieff_rel for p in inside) <= cfg.playback_ieff_in_sample_rel


def test_surfaces_of_the_cells_transistors(cfg, kit, ds):
    sizes = devices.surface.cell_transistor_sizes(kit, cfg.sequential_cells)
    assert {(s.size, s.temperature_c) for s in ds.surfaces} == \
        {(z, t) for z in sizes for t in cfg.device_grid.temperatures_c}
    # the surface (its own deck, the cells' ad/as) against the grid's session at the same W x L
    s = next(x for x in ds.surfaces if x.size.device == cfg.nmos and x.size.w_um == 0.42 and x.temperature_c == 27.0)
    p = ds.point("n", 0.42, 0.13, 27.0)
    assert float(s.ieff(1.2)) / 0.42 == pytest.approx(p.ieff_at(1.2), rel=0.02)


def test_csv_has_one_row_per_point(cfg, ds, tmp_path):
    path = devices.write_csv(tmp_path / "d.csv", cfg, ds.points)
    rows = list(csv.DictReader(open(path)))
    assert len(rows) == len(ds.points)
    for col in ("device", "w_um", "l_um", "temperature_c", "vt_v", "ss_mv_per_dec", "gm_over_id_max_per_v",
                "idsat_ua_per_um", "ioff_log10_a_per_um", "dibl_mv_per_v", "mu_cm2_per_vs", "vsat_cm_per_s",
                "ec_v_per_um"):
        assert col in rows[0]
    for v in cfg.device_grid.supplies_v:
        assert f"ieff_ua_per_um_{v:.2f}" in rows[0]
    hot = [r for r in rows if float(r["temperature_c"]) == 150.0]
    assert hot and all(r["extrapolated"] == "1" for r in hot)


def test_report_prints_coefficients_playback_and_plots(cfg, ds, tmp_path):
    text = "\n".join(devreport.tables(cfg, ds))
    assert "150 C error" in text and "points the fit never saw" in text and "rms residual" in text
    assert "Ieff on points the fit never saw" in text and "not offered" in text
    pngs = devreport.plots(cfg, ds, tmp_path)
    assert len(pngs) == 4 and all(p.stat().st_size > 1000 for p in pngs)


def test_devices_command_writes_csv(tmp_path, capsys):
    assert cli.main(["devices", "--csv", str(tmp_path / "d.csv"), "--out", str(tmp_path / "o")]) == 0
    out = capsys.readouterr().out
    assert "ngspice runs:" in out and "kit spec: 20 of 20 rows inside" in out
    assert (tmp_path / "d.csv").is_file() and (tmp_path / "o" / "devices.md").is_file()
