"""Typed configuration: corners, cells, grids and limits.

The embedded default is ``zavsat/data/zavsat.toml``; its spec sections must equal
``shared/spec/zavsat.toml`` (tests/test_spec.py).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path


class ConfigError(ValueError):
    """A configuration value or a request against it is invalid."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temperature_c: float
    rc: str = "typical"
    extrapolated: bool = False


@dataclass(frozen=True)
class Limits:
    idsat_50nm_a: float
    idsat_50nm_tol_a: float
    square_law_10um_rel: float
    vt_extract_v: float
    vt_extract_tol_v: float
    swing_v_per_dec: float
    swing_tol_v_per_dec: float
    gm_over_id_rel: float
    heldout_worst_rel: float
    heldout_worst_abs_ns: float
    path_worst_rel: float
    dcalc_vs_calculator_rel: float
    inversion_supply_v: float
    # The inversion's temperature terms at V_cross against a transistor-level decomposition: the threshold and
    # the mobility term each of the same sign as the reference and within this |ln(calculator/reference)|;
    # the remainder within this absolute difference, in %/K.
    inversion_threshold_term_log_ratio: float
    inversion_mobility_term_log_ratio: float
    inversion_remainder_abs_pct_per_k: float
    shipped_median_rel_plain: float
    shipped_median_rel_extracted: float
    shipped_plain_upper_ratio: float
    ci_minutes_max: float


@dataclass(frozen=True)
class Sdc:
    clock_port: str
    clock_period_ns: float
    clock_input_transition_ns: float
    input_transition_ns: float
    output_load_pf: float
    reset_case_analysis: int


@dataclass(frozen=True)
class DeviceGrid:
    """The spec's extraction grid (devices.*): every W x L at every temperature."""
    widths_um: tuple[float, ...]
    lengths_um: tuple[float, ...]
    temperatures_c: tuple[float, ...]
    supplies_v: tuple[float, ...]
    spec_geometries_um: tuple[tuple[float, float], ...]


@dataclass(frozen=True)
class DeviceSweep:
    """The project's own sweep settings."""
    vgs_step_v: float
    vgs_max_v: float
    vds_ss_spec_v: float
    vds_sat_spec_v: float
    fit_vov_min_v: float
    spec_temperature_c: float
    surface_max_v: float
    surface_step_v: float
    leff_lengths_um: tuple[float, ...]
    spec_vgs_max_v: float
    bv_vds_max_v: float
    bv_vds_step_v: float
    reference_w_um: float
    reference_l_um: float
    playback_holdout_w_um: float
    playback_holdout_l_um: float
    playback_holdout_t_c: float


@dataclass(frozen=True)
class Heldout:
    vdd_v: tuple[float, ...]
    temperature_c: tuple[float, ...]
    max_anchor_points: int


@dataclass(frozen=True)
class Inversion:
    pair_c: tuple[float, float]
    local_c: tuple[float, ...]
    local_step_c: float
    supply_tolerance_v: float


@dataclass(frozen=True)
class ShippedCorner:
    """One of the kit's shipped corners ([shipped_corners]) and its shipped Liberty file."""
    name: str
    process: str
    vdd_v: float
    temperature_c: float
    liberty: str


@dataclass(frozen=True)
class HvDevices:
    """The 3.3 V devices of the next release ([devices_hv]): the same extraction as
    [devices], per-device geometries and lengths."""
    nmos: str
    pmos: str
    model_lib: str
    process: str
    vt_vds_v: float
    spec_geometries_um: dict[str, tuple[tuple[float, float], ...]]
    widths_um: tuple[float, ...]
    lengths_um: dict[str, tuple[float, ...]]
    temperatures_c: tuple[float, ...]
    supplies_v: tuple[float, ...]


@dataclass(frozen=True)
class AnchorPlacement:
    """Where each entry's middle anchors go (characterise/anchors.py): within middle_range_v, on a
    middle_step_v grid, at least middle_clearance_v from every held-out supply."""
    middle_range_v: tuple[float, float]
    middle_step_v: float
    middle_clearance_v: float


@dataclass(frozen=True)
class WiderBound:
    """A held-out bound wider than limits.heldout_worst_rel for one class of arcs (the
    named kinds of one arc), with its measured reason: at most twice the specification's."""
    cell: str
    related_pin: str
    pin: str
    kinds: tuple[str, ...]
    heldout_worst_rel: float
    reason: str


@dataclass(frozen=True)
class Config:
    raw: dict
    kit_name: str
    model_lib: str
    process: str
    shipped_liberty: str
    model_temperature_range_c: tuple[float, float]
    supply_range_v: tuple[float, float]
    temperature_hard_range_c: tuple[float, float]
    nmos: str
    pmos: str
    vt_vds_v: float
    sequential_cells: tuple[str, ...]
    path_gate: str
    use_corners: dict[str, Corner]
    limits: Limits
    sdc: Sdc
    derates: dict
    rc: dict
    default_corner: str
    lead_flop: str
    direct_cells: tuple[str, ...]
    input_slew_ns: tuple[float, ...]
    load_pf: tuple[float, ...]
    device_grid: DeviceGrid
    device_sweep: DeviceSweep
    heldout: Heldout
    inversion: Inversion
    anchor_corners: tuple[tuple[float, float], ...]
    heldout_corners: tuple[tuple[float, float], ...]
    period_ns: float
    max_step_ps: float
    convergence_points: tuple[tuple[float, float], ...]
    convergence_refine: int
    convergence_delay_rel: float
    shipped_corner: Corner = field(default=None)  # type: ignore[assignment]
    shipped_corners: dict[str, ShippedCorner] = field(default_factory=dict)
    shipped_compared: tuple[str, ...] = ()
    process_use_corners: dict[str, Corner] = field(default_factory=dict)
    devices_hv: HvDevices | None = None
    pin_cap_rel: float = 0.2
    inversion_ci_entries: tuple[tuple[int, int], ...] = ()
    inversion_ci_locus_arcs: tuple[str, ...] = ()
    inversion_ci_local_c: tuple[float, ...] = ()
    inversion_ci_locus_misses: tuple[tuple[str, float], ...] = ()
    heldout_ci_arcs: tuple[str, ...] = ()
    heldout_ci_entries: tuple[tuple[int, int], ...] = ()
    flops: tuple[str, ...] = ()
    playback_ieff_in_sample_rel: float = 0.05
    latches: tuple[str, ...] = ()
    clock_gates: tuple[str, ...] = ()
    wider_bounds: tuple[WiderBound, ...] = ()
    anchor_placement: AnchorPlacement | None = None

    @property
    def inversion_ci_locus(self) -> dict[str, tuple[float, ...]]:
        """CI's locus sample: arc label -> the temperatures its locus is swept at."""
        out = {arc: tuple(self.inversion_ci_local_c) for arc in self.inversion_ci_locus_arcs}
        for arc, t in self.inversion_ci_locus_misses:
            out[arc] = tuple(sorted(set(out.get(arc, ())) | {t}))
        return out

    def heldout_rel(self, cell: str, related_pin: str, pin: str, kind: str) -> float:
        """The held-out relative bound of one kind of one arc: the specification's, or the
        wider bound of its class."""
        for w in self.wider_bounds:
            if (w.cell, w.related_pin, w.pin) == (cell, related_pin, pin) and kind in w.kinds:
                return w.heldout_worst_rel
        return self.limits.heldout_worst_rel

    @property
    def calculated_cells(self) -> tuple[str, ...]:
        """Every sequential cell through the calculator: the flops (the lead flop first), the
        latches and the clock gates."""
        return self.flops + self.latches + self.clock_gates

    def corner(self, name: str) -> Corner:
        """A use corner of this release's process; a use corner of the next release's
        process corners ([process_use_corners]) is refused, naming what it needs."""
        if name in self.use_corners:
            return self.use_corners[name]
        if name in self.process_use_corners:
            c = self.process_use_corners[name]
            raise ConfigError(f"use corner {name} needs the calculator at process {c.process}, which this release "
                              f"does not build (it has {self.process}; UNMET.md)")
        raise ConfigError(f"unknown use corner {name!r}; known: {', '.join(sorted(self.use_corners))}")

    def check_operating_point(self, vdd_v: float, temperature_c: float) -> bool:
        """Raise on a supply or temperature out of range; return True when the
        temperature lies outside the models' range (an extrapolation to flag)."""
        lo, hi = self.supply_range_v
        if not lo <= vdd_v <= hi:
            raise ConfigError(f"supply {vdd_v} V is outside the accepted range {lo}..{hi} V")
        tlo, thi = self.temperature_hard_range_c
        if not tlo <= temperature_c <= thi:
            raise ConfigError(
                f"temperature {temperature_c} C is outside the accepted range {tlo}..{thi} C")
        mlo, mhi = self.model_temperature_range_c
        return not mlo <= temperature_c <= mhi


def _floats(xs) -> tuple[float, ...]:
    return tuple(float(x) for x in xs)


def _pairs(rows) -> tuple[tuple[float, float], ...]:
    return tuple((float(a), float(b)) for a, b in rows)


def _limit_number(v) -> float:
    """A limit is a TOML integer or float; a string, a boolean or a table is not (ValueError)."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ValueError(v)
    return float(v)


def _section(raw: dict, name: str, cls, where: str, convert=float) -> dict:
    """The keys of one section, exactly the fields of cls, each converted (typed)."""
    from dataclasses import fields
    sec = raw.get(name)
    if not isinstance(sec, dict):
        raise ConfigError(f"{where}: section [{name}] is missing")
    want = [f.name for f in fields(cls)]
    missing = [k for k in want if k not in sec]
    unknown = [k for k in sec if k not in want]
    if missing:
        raise ConfigError(f"{where}: [{name}] lacks the key {missing[0]}")
    if unknown:
        raise ConfigError(f"{where}: [{name}] has an unknown key {unknown[0]}")
    out = {}
    for k in want:
        try:
            out[k] = convert(sec[k])
        except (TypeError, ValueError):
            raise ConfigError(f"{where}: [{name}] {k} = {sec[k]!r} is not a number") from None
    return out


def load_config(path: Path | None = None) -> Config:
    where = "the embedded configuration" if path is None else str(path)
    if path is None:
        text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    else:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise ConfigError(f"configuration file {path} not found") from None
        except OSError as exc:
            raise ConfigError(f"configuration file {path} cannot be read: {exc.strerror}") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"{where} is not valid TOML: {exc}") from None
    limits = Limits(**_section(raw, "limits", Limits, where, convert=_limit_number))
    sdc_raw = _section(raw, "sdc", Sdc, where, convert=lambda x: x)
    for k, v in sdc_raw.items():
        if k != "clock_port" and not isinstance(v, (int, float)):
            raise ConfigError(f"{where}: [sdc] {k} = {v!r} is not a number")
    ds_raw = _section(raw, "device_sweep", DeviceSweep, where,
                      convert=lambda v: _floats(v) if isinstance(v, list) else float(v))
    try:
        kit, dev, cells, lib = raw["kit"], raw["devices"], raw["cells"], raw["library"]
        corners = {
            name: Corner(name, c["process"], float(c["vdd"]), float(c["temperature"]),
                         c.get("rc", "typical"), bool(c.get("extrapolated", False)))
            for name, c in raw["use_corners"].items()
        }
        shipped_corners = {name: ShippedCorner(name, c["process"], float(c["vdd"]), float(c["temperature"]),
                                               str(c["liberty"])) for name, c in raw["shipped_corners"].items()}
        process_use_corners = {
            name: Corner(name, c["process"], float(c["vdd"]), float(c["temperature"]), c.get("rc", "typical"),
                         bool(c.get("extrapolated", False)))
            for name, c in raw["process_use_corners"].items()}
        hv = raw["devices_hv"]
        devices_hv = HvDevices(
            hv["nmos"], hv["pmos"], hv["model_lib"], hv["process"], float(hv["vt_vds_v"]),
            {d: _pairs(g) for d, g in hv["spec_geometries_um"].items()}, _floats(hv["widths_um"]),
            {d: _floats(ls) for d, ls in hv["lengths_um"].items()}, _floats(hv["temperatures_c"]),
            _floats(hv["supplies_v"]))
        shipped_compared = tuple(str(n) for n in raw["shipped"]["corners"])
        unknown = [n for n in shipped_compared if n not in shipped_corners]
        if unknown or not shipped_compared:
            raise ConfigError(f"{where}: shipped.corners = {list(shipped_compared)} must name corners of "
                              f"[shipped_corners] ({', '.join(shipped_corners)})")
        sh = shipped_corners[shipped_compared[0]]
        cfg = Config(
            raw=raw,
            kit_name=kit["name"], model_lib=kit["model_lib"], process=kit["process"],
            shipped_liberty=kit["shipped_liberty"],
            model_temperature_range_c=tuple(kit["model_temperature_range_c"]),
            supply_range_v=tuple(kit["supply_range_v"]),
            temperature_hard_range_c=tuple(lib["temperature_hard_range_c"]),
            nmos=dev["nmos"], pmos=dev["pmos"], vt_vds_v=float(dev["vt_vds_v"]),
            sequential_cells=tuple(cells["sequential"]), path_gate=cells["path_gate"],
            use_corners=corners,
            limits=limits,
            sdc=Sdc(**sdc_raw),
            derates=dict(raw["derates"]),
            rc=dict(raw["rc"]),
            default_corner=lib["use_corner"], lead_flop=lib["flop"],
            direct_cells=tuple(lib["direct_cells"]),
            input_slew_ns=tuple(float(x) for x in raw["grid"]["input_slew_ns"]),
            load_pf=tuple(float(x) for x in raw["grid"]["load_pf"]),
            device_grid=DeviceGrid(
                widths_um=_floats(dev["widths_um"]), lengths_um=_floats(dev["lengths_um"]),
                temperatures_c=_floats(dev["temperatures_c"]), supplies_v=_floats(dev["supplies_v"]),
                spec_geometries_um=_pairs(dev["spec_geometries_um"])),
            device_sweep=DeviceSweep(**ds_raw),
            heldout=Heldout(_floats(raw["heldout"]["vdd_v"]), _floats(raw["heldout"]["temperature_c"]),
                            int(raw["heldout"]["max_anchor_points"])),
            inversion=Inversion(tuple(_floats(raw["inversion"]["pair_c"])), _floats(raw["inversion"]["local_c"]),
                                float(raw["inversion"]["local_step_c"]),
                                float(raw["inversion"]["supply_tolerance_v"])),
            anchor_corners=_pairs(raw["anchors"]["corners"]),
            anchor_placement=AnchorPlacement(tuple(_floats(raw["anchors"]["middle_range_v"])),
                                             float(raw["anchors"]["middle_step_v"]),
                                             float(raw["anchors"]["middle_clearance_v"])),
            heldout_corners=_pairs(raw["anchors"]["heldout"]),
            period_ns=float(raw["transient"]["period_ns"]),
            max_step_ps=float(raw["transient"]["max_step_ps"]),
            convergence_points=_pairs(raw["transient"]["convergence_points"]),
            convergence_refine=int(raw["transient"]["convergence_refine"]),
            convergence_delay_rel=float(raw["transient"]["convergence_delay_rel"]),
            shipped_corner=Corner(sh.name, sh.process, sh.vdd_v, sh.temperature_c),
            shipped_corners=shipped_corners, shipped_compared=shipped_compared,
            process_use_corners=process_use_corners, devices_hv=devices_hv,
            pin_cap_rel=float(raw["entry_checks"]["pin_cap_rel"]),
            playback_ieff_in_sample_rel=float(raw["entry_checks"]["playback_ieff_in_sample_rel"]),
            inversion_ci_entries=tuple((int(i), int(j)) for i, j in raw["inversion_sweep"]["ci_entries"]),
            heldout_ci_entries=tuple((int(i), int(j)) for i, j in raw["heldout_sweep"]["ci_entries"]),
            inversion_ci_locus_arcs=tuple(str(k) for k in raw["inversion_sweep"]["ci_locus_arcs"]),
            inversion_ci_locus_misses=tuple((str(a), float(t)) for a, t in raw["inversion_sweep"]["ci_locus_misses"]),
            inversion_ci_local_c=_floats(raw["inversion_sweep"]["ci_local_c"]),
            heldout_ci_arcs=tuple(str(k) for k in raw["heldout_sweep"]["ci_arcs"]),
            flops=tuple(lib["flops"]), latches=tuple(lib["latches"]),
            clock_gates=tuple(lib["clock_gates"]),
            wider_bounds=tuple(WiderBound(w["cell"], w["related_pin"], w["pin"], tuple(w["kinds"]),
                                          float(w["heldout_worst_rel"]), str(w["reason"]))
                               for w in raw.get("wider_bounds", {}).get("class", [])),
        )
    except KeyError as exc:
        raise ConfigError(f"{where} lacks the key {exc}") from None
    except (TypeError, ValueError) as exc:
        raise ConfigError(f"{where} has a wrong value or an unknown key: {exc}") from None
    if cfg.default_corner not in cfg.use_corners:
        raise ConfigError(f"{where}: library.use_corner {cfg.default_corner!r} is not a use corner")
    for c in cfg.use_corners.values():
        try:
            cfg.check_operating_point(c.vdd_v, c.temperature_c)
        except ConfigError as exc:
            raise ConfigError(f"{where}: use corner {c.name}: {exc}") from None
    for section, pts in (("anchors.corners", cfg.anchor_corners), ("anchors.heldout", cfg.heldout_corners),
                         ("heldout", [(v, t) for v in cfg.heldout.vdd_v for t in cfg.heldout.temperature_c]),
                         ("transient.convergence_points", cfg.convergence_points)):
        for v, t in pts:
            try:
                cfg.check_operating_point(v, t)
            except ConfigError as exc:
                raise ConfigError(f"{where}: [{section}] ({v}, {t}): {exc}") from None
    for name, xs in (("grid.input_slew_ns", cfg.input_slew_ns), ("grid.load_pf", cfg.load_pf)):
        if not xs or any(x <= 0 for x in xs) or list(xs) != sorted(xs):
            raise ConfigError(f"{where}: {name} = {list(xs)} must be positive and rising")
    for k, v in vars(cfg.limits).items():
        if not (math.isfinite(v) and v > 0):
            raise ConfigError(f"{where}: [limits] {k} = {v} must be positive and finite")
    grid = {(v, t) for v in cfg.heldout.vdd_v for t in cfg.heldout.temperature_c}
    on_grid = sorted(set(cfg.anchor_corners) & grid)
    if on_grid:
        raise ConfigError(f"{where}: anchors {on_grid} lie on the held-out grid ([heldout]): the fit may not see them")
    if len(cfg.anchor_corners) > cfg.heldout.max_anchor_points:
        raise ConfigError(f"{len(cfg.anchor_corners)} anchors: heldout.max_anchor_points allows "
                          f"{cfg.heldout.max_anchor_points}")
    _check_placement(cfg, where)
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    for name, ij in (("inversion_sweep", cfg.inversion_ci_entries), ("heldout_sweep", cfg.heldout_ci_entries)):
        for i, j in ij:
            if not (0 <= i < n and 0 <= j < m):
                raise ConfigError(f"{where}: {name}.ci_entries: ({i}, {j}) lies outside the {n} x {m} table ([grid])")
    if not cfg.flops or cfg.flops[0] != cfg.lead_flop:
        raise ConfigError(f"{where}: library.flops must start with library.flop {cfg.lead_flop}")
    for key, names in (("flops", cfg.flops), ("latches", cfg.latches), ("clock_gates", cfg.clock_gates)):
        unknown = [c for c in names if c not in cfg.sequential_cells]
        if unknown:
            raise ConfigError(f"{where}: library.{key} names {unknown[0]}, which is not in cells.sequential")
    for w in cfg.wider_bounds:
        what = f"{where}: [[wider_bounds.class]] {w.cell} {w.related_pin}->{w.pin}"
        if not w.heldout_worst_rel <= 2 * cfg.limits.heldout_worst_rel:
            raise ConfigError(f"{what}: heldout_worst_rel {w.heldout_worst_rel} is more than twice the specification's "
                              f"{cfg.limits.heldout_worst_rel}")
        if w.heldout_worst_rel < cfg.limits.heldout_worst_rel:
            raise ConfigError(f"{what}: heldout_worst_rel {w.heldout_worst_rel} is tighter than the specification's")
        if not w.reason.strip():
            raise ConfigError(f"{what}: a wider bound needs its measured reason")
        bad = [k for k in w.kinds if k not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        if bad or not w.kinds:
            raise ConfigError(f"{what}: kinds {list(w.kinds)} must name table kinds")
    if not set(cfg.inversion_ci_local_c) <= set(cfg.inversion.local_c) or not cfg.inversion_ci_local_c:
        raise ConfigError(f"{where}: inversion_sweep.ci_local_c = {list(cfg.inversion_ci_local_c)} must be some of "
                          f"inversion.local_c {list(cfg.inversion.local_c)}")
    for arc in cfg.heldout_ci_arcs:
        if arc.split(" ", 1)[0] not in cfg.calculated_cells or "->" not in arc:
            raise ConfigError(f"{where}: heldout_sweep.ci_arcs names {arc!r}: an arc \"cell related->pin\" "
                              "of a cell with a calculator")
    if not cfg.heldout_ci_arcs or cfg.heldout_ci_arcs[0] != f"{cfg.lead_flop} CLK->Q":
        raise ConfigError(f"{where}: heldout_sweep.ci_arcs must start with the lead flop's arc {cfg.lead_flop} CLK->Q")
    for arc in cfg.inversion_ci_locus_arcs:
        if arc.split(" ", 1)[0] not in cfg.calculated_cells or "->" not in arc:
            raise ConfigError(f"{where}: inversion_sweep.ci_locus_arcs names {arc!r}: an arc \"cell related->pin\" "
                              "of a cell with a calculator")
    for arc, t in cfg.inversion_ci_locus_misses:
        if arc.split(" ", 1)[0] not in cfg.calculated_cells or "->" not in arc or t not in cfg.inversion.local_c:
            raise ConfigError(f"{where}: inversion_sweep.ci_locus_misses names ({arc!r}, {t}): an arc \"cell "
                              f"related->pin\" of a cell with a calculator, at one of inversion.local_c "
                              f"{list(cfg.inversion.local_c)}")
    kinds = {cell_kind for cell_kind, names in (("flop", cfg.flops), ("latch", cfg.latches),
                                                ("clock gate", cfg.clock_gates))
             if names and not any(a.split(" ", 1)[0] in names for a in cfg.inversion_ci_locus_arcs)}
    if kinds:
        raise ConfigError(f"{where}: inversion_sweep.ci_locus_arcs names no arc of a {sorted(kinds)[0]}: CI sweeps "
                          "the locus on one arc of each kind of cell")
    overlap = set(cfg.anchor_corners) & set(cfg.heldout_corners)
    if overlap:
        raise ConfigError(f"held-out corners {sorted(overlap)} are also anchors")
    return cfg


def _check_placement(cfg: Config, where: str) -> None:
    """anchors.corners a full grid of three supplies by three temperatures (the outer
    supplies and the default middle one); the middle range strictly between the outer
    supplies, inside the accepted range, with room clear of the held-out supplies."""
    supplies = sorted({v for v, _ in cfg.anchor_corners})
    temps = sorted({t for _, t in cfg.anchor_corners})
    if len(supplies) != 3 or len(temps) < 3 or len(cfg.anchor_corners) != len(supplies) * len(temps) or \
            set(cfg.anchor_corners) != {(v, t) for v in supplies for t in temps}:
        raise ConfigError(f"{where}: anchors.corners must be three supplies by three temperatures or more, every "
                          f"pair (the outer supplies, the default middle supply); got {list(cfg.anchor_corners)}")
    a = cfg.anchor_placement
    lo, hi = a.middle_range_v
    if not supplies[0] < lo <= supplies[1] <= hi < supplies[2]:
        raise ConfigError(f"{where}: anchors.middle_range_v = [{lo}, {hi}] must lie strictly between the outer "
                          f"anchor supplies {supplies[0]} and {supplies[2]} and hold the default middle "
                          f"{supplies[1]}")
    if a.middle_step_v <= 0 or a.middle_clearance_v < 0:
        raise ConfigError(f"{where}: anchors.middle_step_v must be positive and middle_clearance_v not negative")
    if any(abs(supplies[1] - h) < a.middle_clearance_v - 1e-9 for h in cfg.heldout.vdd_v):
        raise ConfigError(f"{where}: the default middle anchor supply {supplies[1]} lies within "
                          f"anchors.middle_clearance_v of a held-out supply")
