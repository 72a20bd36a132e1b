"""Stage 1, the devices: sweeps (sweep.py), extraction (extraction.py), temperature
coefficients (tempco.py), the drive model continuous in T and geometry (model.py), the
kit-spec comparison (spec.py), playback in ngspice (playback.py) and the Id(VGS, VDS)
surfaces of the cells' own transistors (surface.py). Reads the kit's device models and the
configuration's sweeps; writes the extraction CSV and devices.json (the saved models the
calculator draws on)."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import frames
from ..config import Config
from ..kit import Kit
from ..sim.runner import map_local
from . import currents, extraction, model, physics, playback, spec, surface, sweep, tempco
from .extraction import DevicePoint
from .model import DeviceModel

__all__ = ["DeviceSet", "DeviceModel", "DevicePoint", "currents", "extract_devices", "extraction", "load_models",
           "model", "physics", "playback", "save", "spec", "surface", "sweep", "tempco", "write_csv"]


@dataclass
class DeviceSet:
    points: list[DevicePoint]
    coefficients: list[tempco.TempCoefficient]
    models: dict[str, DeviceModel]            # "n", "p": every geometry and temperature of the fit range
    validation: dict[str, DeviceModel]        # the same fit without the playback's held-out W, L and T
    spec_rows: list[spec.SpecRow]
    playback: list[playback.Playback]
    surfaces: list[surface.Surface] = field(default_factory=list)

    def point(self, polarity: str, w_um: float, l_um: float, temperature_c: float) -> DevicePoint:
        for p in self.points:
            if (p.polarity, p.w_um, p.l_um, p.temperature_c) == (polarity, w_um, l_um, temperature_c):
                return p
        raise KeyError(f"no {polarity}MOS point at {w_um:g} x {l_um:g} um, {temperature_c:g} C")


def extract_devices(cfg: Config, kit: Kit, kit_spec: Path | None = None, *, with_surfaces: bool = True,
                    with_playback: bool = True) -> DeviceSet:
    kit_spec = Path(kit_spec) if kit_spec else spec.default_kit_spec_dir()
    cox = {pol: physics.cox_f_per_cm2(spec.oxide_nm(kit_spec, pol)) for pol in ("n", "p")}
    ds, g = cfg.device_sweep, cfg.device_grid
    sweeps = sweep.run_sweeps(cfg, kit, sweep.grid_keys(cfg))
    import lmfit  # noqa: F401 -- imported once here, not in each forked worker of the fits
    kw = {"vt_vds_v": cfg.vt_vds_v, "vds_ss_v": ds.vds_ss_spec_v, "vds_sat_v": ds.vds_sat_spec_v,
          "supplies_v": g.supplies_v}
    points = map_local(_extract, [(s, {**kw, "cox": cox[s.key.polarity]}) for s in sweeps])
    rng = cfg.model_temperature_range_c
    coefs = tempco.all_coefficients(points, rng)
    ref = (ds.reference_w_um, ds.reference_l_um)
    held = ((ds.playback_holdout_w_um,), (ds.playback_holdout_l_um,), (ds.playback_holdout_t_c,))
    models, validation = {}, {}
    for pol in ("n", "p"):
        pts = [p for p in points if p.polarity == pol]
        models[pol] = model.build_model(pts, rng, ref)
        validation[pol] = model.build_model(pts, rng, ref, *held) if with_playback else models[pol]
    rows = spec.compare_with_spec(cfg, points, spec.run_spec_sessions(cfg, kit), kit_spec)
    pbs = run_default_playback(cfg, kit, models, validation) if with_playback else []
    surfs = surface.run_surfaces(cfg, kit) if with_surfaces else []
    return DeviceSet(points, coefs, models, validation, rows, pbs, surfs)


def _extract(args) -> DevicePoint:
    s, kw = args
    return extraction.extract_point(s, **kw)


def playback_cases(cfg: Config, models: dict[str, DeviceModel], validation: dict[str, DeviceModel]):
    """The validation model at the held-out width, length and temperature (alone, width and
    temperature together, all three together); the full model at the reference device at
    each temperature of the grid. The model is not offered at the held-out length (between
    its fitted lengths): those two points measure by how much it would miss."""
    ds = cfg.device_sweep
    w0, l0 = ds.reference_w_um, ds.reference_l_um
    hw, hl, ht = ds.playback_holdout_w_um, ds.playback_holdout_l_um, ds.playback_holdout_t_c
    t_in = ds.spec_temperature_c
    cases = []
    for pol in ("n", "p"):
        v = validation[pol]
        cases += [(v, hw, l0, t_in, f"width {hw:g} um"), (v, w0, hl, t_in, f"length {hl:g} um"),
                  (v, w0, l0, ht, f"temperature {ht:g} C"),
                  (v, hw, l0, ht, f"width {hw:g} um, temperature {ht:g} C"),
                  (v, hw, hl, ht, f"width {hw:g} um, length {hl:g} um, temperature {ht:g} C")]
        for t in cfg.device_grid.temperatures_c:
            inside = cfg.model_temperature_range_c[0] <= t <= cfg.model_temperature_range_c[1]
            cases.append((models[pol], w0, l0, t, "" if inside else f"temperature {t:g} C (extrapolated)"))
    return cases


def run_default_playback(cfg, kit, models, validation):
    return playback.run_playback(cfg, kit, playback_cases(cfg, models, validation))


# ----------------------------------------------------------------- outputs

CSV_COLUMNS = ("device", "w_um", "l_um", "temperature_c", "extrapolated", "vt_v", "ss_mv_per_dec",
               "ss_spec_mv_per_dec", "gm_over_id_max_per_v", "idsat_ua_per_um", "ioff_log10_a_per_um",
               "dibl_mv_per_v", "mu_cm2_per_vs", "vsat_cm_per_s", "ec_v_per_um", "fit_vt_v", "theta_per_v",
               "eta", "n", "fit_rms_rel", "fit_worst_ieff_rel")


def write_csv(path: Path, cfg: Config, points: list[DevicePoint]) -> Path:
    supplies = cfg.device_grid.supplies_v
    cols = list(CSV_COLUMNS) + [f"ieff_ua_per_um_{v:.2f}" for v in supplies]
    lo, hi = cfg.model_temperature_range_c
    rows = [[p.device, p.w_um, p.l_um, p.temperature_c, int(not lo <= p.temperature_c <= hi),
             p.vt_v, 1e3 * p.ss_v_per_dec, 1e3 * p.ss_spec_v_per_dec, p.gm_over_id_max_per_v,
             1e6 * p.idsat_a_per_um, p.ioff_log10_a_per_um, 1e3 * p.dibl_v_per_v, p.fit_mu_cm2,
             p.fit_vsat_cm_s, p.fit_ec_v_per_um, p.fit_vt_v, p.fit_theta_per_v, p.fit_eta, p.fit_n,
             p.fit_rms_rel, p.fit_worst_ieff_rel] + [1e6 * p.ieff_at(v) for v in supplies]
            for p in sorted(points, key=lambda p: (p.device, p.w_um, p.l_um, p.temperature_c))]
    return frames.write_csv(path, frames.table(rows, cols))


def _model_dict(m: DeviceModel) -> dict:
    return {"device": m.device, "polarity": m.polarity, "cox_f_per_cm2": m.cox_f_per_cm2,
            "widths_um": m.widths_um, "lengths_um": m.lengths_um, "fit_temperatures_c": m.fit_temperatures_c,
            "reference_w_um": m.reference_w_um, "reference_l_um": m.reference_l_um,
            "fits": [{"w_um": w, "l_um": l, "coef": f.model.coef, "n_ref": f.model.n_ref,
                      "dn_dt_per_k": f.model.dn_dt_per_k, "t_ref_c": f.model.t_ref_c, "stderr": f.stderr,
                      "rms_rel": f.rms_rel, "worst_ieff_rel": f.worst_ieff_rel}
                     for (w, l), f in sorted(m.fits.items())]}


def _model_from(d: dict) -> DeviceModel:
    fits = {(f["w_um"], f["l_um"]): physics.JointFit(
        physics.DriveTemperatureModel(f["coef"], f["n_ref"], f["dn_dt_per_k"], f["t_ref_c"]),
        f["stderr"], f["rms_rel"], f["worst_ieff_rel"]) for f in d["fits"]}
    return DeviceModel(d["device"], d["polarity"], d["cox_f_per_cm2"], tuple(d["widths_um"]),
                       tuple(d["lengths_um"]), fits, tuple(d["fit_temperatures_c"]), d["reference_w_um"],
                       d["reference_l_um"])


SAVED_KIND = "zavsat devices 1"


def save(path: Path, ds: DeviceSet, *, kit: Kit | None = None, cfg: Config | None = None) -> Path:
    """devices.json: the points, coefficients, models, kit-spec rows and playback, with the
    provenance they were built from (the commit, and given kit and cfg the kit's name and
    the configuration's sha256) and a checksum of the whole (saved.write): load_models
    refuses a file edited since."""
    from .. import saved
    return saved.write(Path(path), SAVED_KIND, {
        "points": [p.to_dict() for p in ds.points],
        "coefficients": [tempco.to_dict(c) for c in ds.coefficients],
        "models": {k: _model_dict(m) for k, m in ds.models.items()},
        "validation_models": {k: _model_dict(m) for k, m in ds.validation.items()},
        "kit_spec": [{**asdict(r), "inside": r.inside, "deviation": r.deviation} for r in ds.spec_rows],
        "playback": [p.to_dict() for p in ds.playback],
    }, saved.provenance(kit=kit, cfg=cfg), indent=1)


def load_models(path: Path) -> dict[str, DeviceModel]:
    """The device models saved in devices.json at path. A file that cannot be read, is not
    JSON, has no checksum or does not match it (edited or damaged since it was written), or
    holds no whole models, is a SavedModelError naming the file."""
    from .. import saved
    d = saved.read(path, SAVED_KIND, "saved device models", "run `zavsat devices` again")
    try:
        return {k: _model_from(m) for k, m in d["models"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise saved.SavedModelError(f"saved device models {path} are damaged: {type(exc).__name__} {exc}; "
                                    "run `zavsat devices` again") from None
