"""Bad input gets one line naming what was wrong and where, exit code 2, no traceback;
--debug shows the traceback; --version and the help list what a user needs."""
import re
from pathlib import Path

import pytest

from zavsat import cli
from zavsat.sim.runner import CacheError, SimulationError, run_deck

EMBEDDED = Path(cli.__file__).parent / "data" / "zavsat.toml"


def _one_line(capsys, *must):
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    for m in must:
        assert m in err, (m, err)
    return err


def _config(tmp_path, edit):
    text = edit(EMBEDDED.read_text())
    p = tmp_path / "bad.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("edit, says", [
    (lambda t: t + "\n[broken\n", "not valid TOML"),
    (lambda t: t.replace("heldout_worst_rel = 0.05", ""), "[limits] lacks the key heldout_worst_rel"),
    (lambda t: t.replace("heldout_worst_rel = 0.05", 'heldout_worst_rel = "five"'), "[limits] heldout_worst_rel"),
    (lambda t: t.replace("vdd = 1.08\ntemperature = 150.0", "vdd = 3.3\ntemperature = 150.0"),
     "use corner automotive_1p08V_150C"),
    (lambda t: t.replace("inversion_supply_v = 0.030", "inversion_supply_v = -0.030"), "inversion_supply_v"),
    (lambda t: t.replace("input_slew_ns = [0.0186, 0.0966]", "input_slew_ns = [0.0966, 0.0186]"),
     "grid.input_slew_ns"),
])
@pytest.mark.unit
def test_a_broken_config_is_one_line_naming_file_and_key(tmp_path, capsys, edit, says):
    cfg = _config(tmp_path, edit)
    assert cli.main(["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "1.0", "--temp", "25",
                     "--config", str(cfg), "--model-dir", str(tmp_path)]) == 2
    _one_line(capsys, says, str(cfg))


@pytest.mark.unit
def test_invalid_toml_names_the_line(tmp_path, capsys):
    cfg = _config(tmp_path, lambda t: t + "\n[broken\n")
    cli.main(["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "1", "--temp", "25", "--config", str(cfg)])
    assert re.search(r"line \d+", _one_line(capsys))


@pytest.mark.unit
def test_a_missing_config_file(tmp_path, capsys):
    missing = tmp_path / "nowhere.toml"
    assert cli.main(["run", "--config", str(missing)]) == 2
    _one_line(capsys, "not found", str(missing))


@pytest.mark.parametrize("args, says", [
    (["predict", "--cell", "nokit_dff", "--vdd", "1.0", "--temp", "25"], "nokit_dff"),
    (["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "1.0", "--temp", "25", "--kit", "nokit"], "nokit"),
    (["run", "--corner", "nowhere"], "nowhere"),
    (["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "2.5", "--temp", "25"], "2.5"),
    (["liberty", "--vdd", "1.0", "--temp", "25", "--out", "x.lib", "--cell", "nokit_dff"], "nokit_dff"),
    (["liberty", "--vdd", "1.0", "--temp", "25", "--out", "x.lib", "--cell", "sg13g2_nand2_1"], "no calculator"),
])
@pytest.mark.unit
def test_unknown_names_and_values_out_of_range(capsys, args, says):
    assert cli.main(args) == 2
    _one_line(capsys, says)


@pytest.mark.unit
def test_a_netlist_that_cannot_serve_is_one_line(kit, tmp_path, capsys):
    base = ["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "1.0", "--temp", "25", "--model-dir", str(tmp_path)]
    missing = tmp_path / "nowhere.spice"
    assert cli.main(base + ["--netlist", str(missing)]) == 2
    _one_line(capsys, "cannot be read", str(missing))
    other = tmp_path / "other.spice"
    other.write_text(kit.cell_subckt("sg13g2_nand2_1") + "\n")
    assert cli.main(base + ["--netlist", str(other)]) == 2
    _one_line(capsys, "defines none of the cells", str(other))


@pytest.mark.unit
def test_a_users_netlist_goes_into_the_deck_under_its_own_name(kit, tmp_path):
    from zavsat.characterise import arcs
    mine = tmp_path / "mine.spice"
    mine.write_text("* a copy\n" + kit.cell_subckt("sg13g2_dfrbp_1").replace("l=130.00n", "l=260n", 1) + "\n")
    k = kit.with_netlist("sg13g2_dfrbp_1", mine)
    line = arcs.instance_line(k, "sg13g2_dfrbp_1", {"CLK": "ck"})
    assert line.startswith(".subckt sg13g2_dfrbp_1__netlist Q Q_N CLK D RESET_B VDD VSS")
    assert "l=260n" in line and line.splitlines()[-1].endswith(" sg13g2_dfrbp_1__netlist")
    assert arcs.instance_line(kit, "sg13g2_dfrbp_1", {"CLK": "ck"}).startswith("X1 ")     # the kit's: included
    assert k.netlist_digest("sg13g2_dfrbp_1") != kit.netlist_digest("sg13g2_dfrbp_1")
    assert k.netlist_digest_of_kit("sg13g2_dfrbp_1") == kit.netlist_digest("sg13g2_dfrbp_1")
    assert k.netlist_digest("sg13g2_nand2_1") == kit.netlist_digest("sg13g2_nand2_1")     # the others: the kit's


@pytest.mark.unit
def test_an_output_folder_that_cannot_be_made(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    assert cli.main(["run", "--out", str(blocker / "out")]) == 2
    _one_line(capsys, str(blocker))


@pytest.mark.unit
def test_a_deck_with_a_missing_include_names_the_file(kit, tmp_path, capsys, monkeypatch):
    deck = "* missing include\n.include nokit_models.lib\n.control\nset num_threads=1\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="nokit_models.lib"):
        run_deck(deck, kit, cache=tmp_path)

    def broken(a):
        run_deck(deck, kit, cache=tmp_path)
    monkeypatch.setattr(cli, "cmd_predict", broken)
    assert cli.main(["predict", "--cell", "x", "--vdd", "1", "--temp", "25"]) == 2
    _one_line(capsys, "nokit_models.lib")


def test_a_failed_run_names_the_folder_that_keeps_its_log(kit, tmp_path, capsys, monkeypatch):
    deck = "* a failing run\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n"
    monkeypatch.setattr(cli, "cmd_predict", lambda a: run_deck(deck, kit, cache=tmp_path, name="bad",
                                                               measures=["delay_never_measured"]))
    assert cli.main(["predict", "--cell", "x", "--vdd", "1", "--temp", "25"]) == 2
    err = _one_line(capsys)
    folder = Path(re.search(r" in (\S+?):?$", err).group(1))
    assert folder.is_dir() and (folder / "ngspice.log").is_file() and (folder / "deck.sp").is_file()


def test_a_damaged_cache_entry_is_one_line(kit, tmp_path, capsys, monkeypatch):
    deck = "* ok\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\nquit\n.endc\n.end\n"
    r = run_deck(deck, kit, cache=tmp_path, measures=["v(a)"])
    (r.folder / "manifest.json").write_text("{ damaged")
    monkeypatch.setattr(cli, "cmd_predict", lambda a: run_deck(deck, kit, cache=tmp_path, measures=["v(a)"]))
    assert cli.main(["predict", "--cell", "x", "--vdd", "1", "--temp", "25"]) == 2
    _one_line(capsys, "damaged", str(r.folder))
    assert r.folder.is_dir()          # nothing is deleted behind the user's back
    with pytest.raises(CacheError):
        run_deck(deck, kit, cache=tmp_path, measures=["v(a)"])


@pytest.mark.unit
def test_debug_shows_the_traceback(capsys):
    with pytest.raises(Exception, match="nokit_dff"):
        cli.main(["--debug", "predict", "--cell", "nokit_dff", "--vdd", "1.0", "--temp", "25"])


def test_a_closed_output_keeps_the_exit_code(kit, tmp_path):
    """`zavsat cache verify | head -1` on a damaged cache: the reader has gone before the
    first line, and the command still exits 1, not 0."""
    import os
    import subprocess
    import sys
    r = run_deck("* ok\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\nquit\n.endc\n.end\n",
                 kit, cache=tmp_path, measures=["v(a)"])
    (r.folder / "manifest.json").write_text("{ damaged")
    for args, rc in ((["cache", "verify", "--cache", str(tmp_path)], 1), (["--version"], 0)):
        read, write = os.pipe()
        os.close(read)                       # the reader went away before anything was written
        p = subprocess.run([sys.executable, "-m", "zavsat.cli", *args], stdout=write, stderr=subprocess.PIPE,
                           text=True)
        os.close(write)
        assert p.returncode == rc, (args, p.returncode, p.stderr)
        assert "Traceback" not in p.stderr, p.stderr


@pytest.mark.unit
def test_a_broken_pipe_outside_the_printing_is_not_a_success(capsys, monkeypatch):
    def reader_went_away(a):
        raise BrokenPipeError(32, "Broken pipe")
    monkeypatch.setattr(cli, "cmd_predict", reader_went_away)
    monkeypatch.setattr(cli.os, "dup2", lambda a, b: None)
    assert cli.main(["predict", "--cell", "x", "--vdd", "1", "--temp", "25"]) == 1
    _one_line(capsys, "output was closed")


@pytest.mark.unit
def test_say_keeps_the_exit_code_when_the_reader_is_gone(monkeypatch):
    class Gone:
        def write(self, s):
            raise BrokenPipeError(32, "Broken pipe")

        def flush(self):
            raise BrokenPipeError(32, "Broken pipe")

        def fileno(self):
            return 1
    monkeypatch.setattr(cli.sys, "stdout", Gone())
    monkeypatch.setattr(cli.os, "dup2", lambda a, b: None)
    assert cli._say(1, "a line") == 1
    assert cli._say(0, "a line") == 0


@pytest.mark.unit
def test_version_and_help_list_corners_cells_and_environment(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--version"])
    assert capsys.readouterr().out.startswith("zavsat ")
    for args in (["--help"], ["run", "--help"], ["inversion", "--help"]):
        with pytest.raises(SystemExit):
            cli.main(args)
        out = capsys.readouterr().out
        for must in ("sensor_0p90V_m40C", "automotive_1p08V_150C", "sg13g2_dfrbp_1", "ZAVSAT_CACHE",
                     "ZAVSAT_JOBS", "PDK_ROOT"):
            assert must in out, (args, must)


@pytest.mark.unit
def test_every_option_has_help():
    import argparse
    seen = []
    orig = argparse.ArgumentParser.parse_args

    def grab(self, *a, **k):
        seen.append(self)
        raise SystemExit(0)
    argparse.ArgumentParser.parse_args = grab
    try:
        with pytest.raises(SystemExit):
            cli.main(["run"])
    finally:
        argparse.ArgumentParser.parse_args = orig
    parsers = [seen[0]] + list(next(a for a in seen[0]._actions if isinstance(a, argparse._SubParsersAction))
                               .choices.values())
    for p in parsers:
        for act in p._actions:
            if act.option_strings and act.dest != "help":
                assert act.help, (p.prog, act.option_strings)


def _run_folder(tmp_path, verdict):
    out = tmp_path / "out"
    out.mkdir()
    (out / "zavsat_x.lib").write_text("library (zavsat_x) {\n}\n")
    if verdict is not None:
        import json
        failed = [] if verdict == "PASS" else [{"name": "heldout nokit CK->Q cell_rise", "measured": 1.5,
                                                  "limit": 1.0}]
        (out / "summary.json").write_text(json.dumps({"verdict": verdict, "failed_gates": failed}))
    return out


@pytest.mark.unit
@pytest.mark.parametrize("verdict, says", [("FAIL", "heldout nokit CK->Q cell_rise"), (None, "no verdict")])
def test_bless_refuses_a_failed_or_unfinished_run(tmp_path, capsys, verdict, says):
    out = _run_folder(tmp_path, verdict)
    assert cli.main(["bless", "--out", str(out)]) == 2
    _one_line(capsys, says)


@pytest.mark.unit
def test_a_failed_gate_is_written_into_the_liberty_header(tmp_path):
    from zavsat.gates import Gate
    from zavsat.liberty.writer import mark_failed
    from zavsat.liberty.reader import read_liberty
    lib = tmp_path / "x.lib"
    lib.write_text('library (zavsat_x) {\n  delay_model : table_lookup;\n}\n')
    mark_failed(lib, [Gate("heldout nokit CK->Q cell_rise", 1.5, 1.0, False)])
    text = lib.read_text()
    assert 'comment : "FAILED GATE: heldout nokit CK->Q cell_rise: measured 1.5, limit 1";' in text
    assert read_liberty(lib).name == "zavsat_x"


def test_a_missing_osdi_file_is_named(tmp_path, capsys, monkeypatch):
    """A kit whose OSDI model file is missing: the one line names the file and the run
    folder that keeps the log (a kit tree of links to the real kit, less one file)."""
    import os

    from zavsat.kit import Kit
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    root = tmp_path / "ihp-sg13g2"
    ng = root / "libs.tech" / "ngspice"
    (ng / "osdi").mkdir(parents=True)
    (ng / ".spiceinit").symlink_to(real / "libs.tech/ngspice/.spiceinit")
    (ng / "models").symlink_to(real / "libs.tech/ngspice/models")
    (root / "libs.ref").symlink_to(real / "libs.ref")
    for f in (real / "libs.tech/ngspice/osdi").glob("*.osdi"):
        if f.name != "psp103.osdi":
            (ng / "osdi" / f.name).symlink_to(f)
    deck = (".lib cornerMOSlv.lib mos_tt\nVd d 0 dc 1\nVg g 0 dc 1\n"
            "XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            ".control\nset num_threads=1\nop\nprint i(Vd)\nquit\n.endc\n.end\n")
    kit = Kit("ihp-sg13g2", root)
    monkeypatch.setattr(cli, "cmd_predict", lambda a: run_deck("* missing osdi\n" + deck, kit,
                                                               cache=tmp_path / "cache", measures=["i(vd)"]))
    assert cli.main(["predict", "--cell", "x", "--vdd", "1", "--temp", "25"]) == 2
    err = _one_line(capsys, "psp103.osdi")
    folder = Path(re.search(r" in (\S+?):?$", err).group(1))
    assert (folder / "ngspice.log").is_file()
