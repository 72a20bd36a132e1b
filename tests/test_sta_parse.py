"""Parsers of OpenSTA's output (on report texts copied from real `sta` 3.1.0 runs
on tests/cases/path with a Liberty of the same cells), the completion of a written
path deck, and one real `sta` read of the fixture."""
from __future__ import annotations

from pathlib import Path

import pytest

from zavsat.signoff import sta
from zavsat.signoff.path import PathError, WrittenPath, complete_deck, lib_subckt_copy

CASE = Path(__file__).parent / "cases" / "path"

# report_dcalc -from ff1/CLK -to ff1/Q -max -digits 6, between dcalc.tcl's markers
DCALC_OUT = """\
ZAVSAT step analysis
ZAVSAT dcalc_begin ff1 sg13g2_dfrbp_1 ff1/CLK ff1/Q
Library: sg13g2_stdcell_typ_1p20V_25C
Cell: sg13g2_dfrbp_1
Arc sense: non_unate
Arc type: Reg Clk to Q
CLK ^ -> Q ^
Pi model C2=0.000159 Rpi=0.041668 C1=0.003525, Ceff=0.003670
P = 1.000000 V = 1.200000 T = 25.000000
------- input_net_transition = 0.050000
|       total_output_net_capacitance = 0.003670
|        0.001000     0.023400
v      --------------------
0.018600 | 0.189861     0.248624
0.096600 | 0.227802     0.286641
Table value = 0.212142
PVT scale factor = 1.000000
Delay = 0.212142

------- input_net_transition = 0.050000
|       total_output_net_capacitance = 0.003670
|        0.001000     0.023400
v      --------------------
0.018600 | 0.020076     0.103319
0.096600 | 0.020077     0.103320
Table value = 0.029999
PVT scale factor = 1.000000
Slew = 0.029999
Driver waveform slew = 0.029522

.............................................

CLK ^ -> Q v
Pi model C2=0.000159 Rpi=0.041668 C1=0.003645, Ceff=0.003784
P = 1.000000 V = 1.200000 T = 25.000000
------- input_net_transition = 0.050000
|       total_output_net_capacitance = 0.003784
|        0.001000     0.023400
v      --------------------
0.018600 | 0.172332     0.223679
0.096600 | 0.210076     0.261551
Table value = 0.193915
PVT scale factor = 1.000000
Delay = 0.193915

------- input_net_transition = 0.050000
|       total_output_net_capacitance = 0.003784
|        0.001000     0.023400
v      --------------------
0.018600 | 0.015935     0.079010
0.096600 | 0.015935     0.079011
Table value = 0.023775
PVT scale factor = 1.000000
Slew = 0.023775
Driver waveform slew = 0.023284

.............................................
ZAVSAT dcalc_end
ZAVSAT dcalc_begin u_nand sg13g2_nand2_1 u_nand/A u_nand/Y
Library: sg13g2_stdcell_typ_1p20V_25C
Cell: sg13g2_nand2_1
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
Pi model C2=0.000234 Rpi=0.042345 C1=0.003054, Ceff=0.003277
P = 1.000000 V = 1.200000 T = 25.000000
------- input_net_transition = 0.029522
|       total_output_net_capacitance = 0.003277
|        0.001000     0.023400
v      --------------------
0.018600 | 0.030149     0.124142
0.096600 | 0.052931     0.165599
Table value = 0.043161
PVT scale factor = 1.000000
Delay = 0.043161

------- input_net_transition = 0.029522
|       total_output_net_capacitance = 0.003277
|        0.001000     0.023400
v      --------------------
0.018600 | 0.019013     0.139827
0.096600 | 0.034345     0.146448
Table value = 0.033318
PVT scale factor = 1.000000
Slew = 0.033318
Driver waveform slew = 0.032375

.............................................
ZAVSAT dcalc_end
ZAVSAT dcalc_done
"""

# arrival.tcl's section for the max path ending falling (propagated clocks)
ARRIVAL_OUT = """\
ZAVSAT arrival_begin max fall data_arrival_s=3.9335501522685945e-10
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock source latency
   0.010957    0.000000    0.000000    0.000000 ^ clk (in)
   0.012932    0.029111    0.071062    0.071062 ^ clkbuf_0_clk/X (sg13g2_buf_4)
   0.004266    0.022666    0.079719    0.150781 ^ clkbuf_1_0__f_clk/X (sg13g2_buf_4)
               0.022666    0.000294    0.151075 ^ ff1/CLK (sg13g2_dfrbp_1)
   0.003684    0.029522    0.198843    0.349918 ^ ff1/Q (sg13g2_dfrbp_1)
   0.003288    0.033465    0.043308    0.393226 v u_nand/Y (sg13g2_nand2_1)
               0.033465    0.000129    0.393355 v ff2/D (sg13g2_dfrbp_1)
                                       0.393355   data arrival time

                          10.000000   10.000000   clock clk (rise edge)
                           0.000000   10.000000   clock source latency
   0.010534    0.000000    0.000000   10.000000 ^ clk (in)
   0.012084    0.028370    0.070350   10.070351 ^ clkbuf_0_clk/X (sg13g2_buf_4)
   0.004187    0.022562    0.079230   10.149580 ^ clkbuf_1_1__f_clk/X (sg13g2_buf_4)
               0.022562    0.000273   10.149853 ^ ff2/CLK (sg13g2_dfrbp_1)
                           0.000712   10.150565   clock reconvergence pessimism
                          -0.119268   10.031297   library setup time
                                      10.031297   data required time
---------------------------------------------------------------------------------------
                                      10.031297   data required time
                                      -0.393355   data arrival time
---------------------------------------------------------------------------------------
                                       9.637942   slack (MET)
ZAVSAT arrival_end
ZAVSAT arrival_begin min rise data_arrival_s=2.184148001349584e-10
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.050000    0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
               0.050000    0.000000    0.000000 ^ ff1/CLK (sg13g2_dfrbp_1)
   0.002977    0.021138    0.192033    0.192033 v ff1/Q (sg13g2_dfrbp_1)
   0.001969    0.018450    0.026308    0.218341 ^ u_nand/Y (sg13g2_nand2_1)
               0.018450    0.000073    0.218415 ^ ff2/D (sg13g2_dfrbp_1)
                                       0.218415   data arrival time

               0.050000    0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000   clock reconvergence pessimism
                                       0.000000 ^ ff2/CLK (sg13g2_dfrbp_1)
                          -0.052824   -0.052824   library hold time
                                      -0.052824   data required time
---------------------------------------------------------------------------------------
                                      -0.052824   data required time
                                      -0.218415   data arrival time
---------------------------------------------------------------------------------------
                                       0.271241   slack (MET)
ZAVSAT arrival_end
ZAVSAT arrival_none min fall
ZAVSAT arrival_done
"""


@pytest.mark.unit
def test_parse_dcalc_takes_table_axes_delay_and_slews():
    arcs = sta.parse_dcalc(DCALC_OUT)
    assert [(a.instance, a.from_pin, a.to_pin, a.edge) for a in arcs] == [
        ("ff1", "CLK", "Q", "rise"), ("ff1", "CLK", "Q", "fall"), ("u_nand", "A", "Y", "fall")]
    q_rise, q_fall, y_fall = arcs
    assert q_rise.cell == "sg13g2_dfrbp_1" and q_rise.from_edge == "rise"
    assert q_rise.slew_in_ns == 0.05
    assert q_rise.load_pf == 0.00367          # the Ceff the table was read at
    assert q_rise.delay_ns == 0.212142
    assert q_rise.slew_out_ns == 0.029999     # table slew, not the driver waveform's
    assert q_rise.driver_slew_ns == 0.029522
    assert (q_fall.load_pf, q_fall.delay_ns, q_fall.slew_out_ns) == (0.003784, 0.193915, 0.023775)
    assert y_fall.from_edge == "rise" and y_fall.slew_in_ns == 0.029522
    assert (y_fall.load_pf, y_fall.delay_ns) == (0.003277, 0.043161)


@pytest.mark.unit
def test_parse_dcalc_without_load_axis_falls_back_to_ceff():
    text = """A ^ -> Y v
Pi model C2=0.000234 Rpi=0.042345 C1=0.003054, Ceff=0.003277
------- input_net_transition = 0.029522
Table value = 0.043161
Delay = 0.043161

------- input_net_transition = 0.029522
Table value = 0.033318
Slew = 0.033318
"""
    (a,) = sta.parse_dcalc_report(text, "u", "c", "u/A", "u/Y")
    assert (a.slew_in_ns, a.load_pf, a.delay_ns, a.slew_out_ns, a.driver_slew_ns) == (
        0.029522, 0.003277, 0.043161, 0.033318, None)


@pytest.mark.unit
def test_parse_dcalc_rejects_broken_sections():
    with pytest.raises(sta.StaError, match="no 'Delay ='"):
        sta.parse_dcalc_report("A ^ -> Y v\n------- input_net_transition = 0.1\n", "u", "c", "A", "Y")
    with pytest.raises(sta.StaError, match="no end marker"):
        sta.parse_dcalc("ZAVSAT dcalc_begin u c u/A u/Y\nA ^ -> Y v\n")
    with pytest.raises(sta.StaError, match="printed no arc"):
        sta.parse_dcalc("ZAVSAT dcalc_begin u c u/A u/Y\nnothing\nZAVSAT dcalc_end\n")


@pytest.mark.unit
def test_parse_arrivals_clock_and_data():
    arr = sta.parse_arrivals(ARRIVAL_OUT, "ff1/CLK", "ff2/D")
    assert len(arr) == 2
    mf = sta.arrival_of(arr, "max", "fall")
    assert mf.from_edge == "rise"
    assert mf.clock_arrival_ns == 0.151075     # propagated: through the clock buffers
    assert mf.data_arrival_ns == 0.393355
    assert mf.delay_ns == pytest.approx(0.24228, abs=1e-9)
    mr = sta.arrival_of(arr, "min", "rise")
    assert (mr.clock_arrival_ns, mr.data_arrival_ns) == (0.0, 0.218415)   # ideal clock
    with pytest.raises(sta.StaError, match="no min path ending fall"):
        sta.arrival_of(arr, "min", "fall")


@pytest.mark.unit
def test_parse_arrivals_cross_checks_the_path_object():
    bad = ARRIVAL_OUT.replace("data_arrival_s=3.9335501522685945e-10", "data_arrival_s=4.1e-10")
    with pytest.raises(sta.StaError, match="differs from OpenSTA's path object"):
        sta.parse_arrivals(bad, "ff1/CLK", "ff2/D")


@pytest.mark.unit
def test_problems_names_warnings_with_the_file_being_read():
    out = ("ZAVSAT step liberty a.lib\nZAVSAT step spef x.spef\n"
           "Warning: x.spef line 12, instance FILLER_0_0 not found.\n"
           "ZAVSAT step sdc s.sdc\nError: s.sdc, 3 unknown command\nall fine\n")
    assert sta.problems(out) == [
        "[spef x.spef] Warning: x.spef line 12, instance FILLER_0_0 not found.",
        "[sdc s.sdc] Error: s.sdc, 3 unknown command"]
    assert sta.problems("ZAVSAT read_ok\nno warnings here\n") == []


@pytest.mark.unit
def test_vars_text_quotes_words_and_lists():
    text = sta.vars_text({"liberties": ["a b.lib", "c.lib"], "spef": None, "flag": True, "n": 6})
    assert text.splitlines()[1:] == ["set liberties {{a b.lib} {c.lib}}", "set spef {}",
                                     "set flag {1}", "set n {6}"]
    with pytest.raises(sta.StaError):
        sta.vars_text({"x": "a}b"})


@pytest.mark.unit
def test_lib_subckt_copy_names_the_cell_after_each_x_line():
    text = (".subckt inv Y A VDD VSS\nXP Y A VDD VDD pmos w=1u m=1\n+ ng=1\n"
            "XN Y A VSS VSS nmos w=1u m=1\n.ends\n")
    assert lib_subckt_copy(text).splitlines() == [
        ".subckt inv Y A VDD VSS", "XP Y A VDD VDD pmos w=1u m=1", "+ ng=1", "* inv",
        "XN Y A VSS VSS nmos w=1u m=1", "* inv", ".ends"]


# a path deck as write_path_spice writes it (shortened: one gate stage)
WRITTEN = """\
* Path from ff1/Q ^ to ff2/D v
.include "model.sp"
.include "path_1.subckt"
.tran 1e-13 3.1e-08

.print tran v(clk) v(ff1/CLK) v(ff1/Q) v(ff2/D)

v1 ff1/CLK 0 pwl(
+0.000e+00 0.000e+00
+9.845e-10 0.000e+00
+1.015e-09 1.200e+00
+5.985e-09 1.200e+00
+6.016e-09 0.000e+00
+1.098e-08 0.000e+00
+1.102e-08 1.200e+00
+3.100e-08 0.000e+00
+)

xstage1 ff1/CLK ff1/Q ff2/D stage1

.subckt stage1 ff1/CLK ff1/Q ff2/D
xff1 ff1/Q ff1/Q_N ff1/CLK ff1/D ff1/RESET_B ff1/VDD ff1/VSS sg13g2_dfrbp_1
v1 ff1/D 0 1.200
v2 ff1/RESET_B 0 1.200
v3 ff1/VDD 0 1.200
v4 ff1/VSS 0 0.000
R1 ff1/Q ff2/D 4.167e+01
.ends

.end
"""
SUBCKTS = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nXN0 a b c d nmos m=1\n* sg13g2_dfrbp_1\n.ends\n"


@pytest.mark.unit
def test_complete_deck_adds_temp_capture_flop_stimulus_and_measure():
    w = WrittenPath("fall", WRITTEN, SUBCKTS, Path("."))
    deck = complete_deck(w, None, vdd_v=1.2, temperature_c=25.0, model_lib="cornerMOSlv.lib",
                         process="mos_tt")
    assert ".include" not in deck and ".tran" not in deck and ".print" not in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert "set num_threads=1" in deck and deck.rstrip().endswith(".end")
    assert "xzv_capture zv_cap_q zv_cap_q_n 0 ff2/D zv_vdd zv_vdd 0 sg13g2_dfrbp_1" in deck
    # D tied to 1.2 by OpenSTA: low until between the first two clock edges (1 and 11 ns)
    assert "v1 ff1/D 0 pwl(0 0 5.999875e-09 0 6.049875e-09 1.2)" in deck
    assert ("meas tran path_delay TRIG v(zv_from) VAL=0.6 RISE=1 TD=5.999875e-09 "
            "TARG v(zv_to) VAL=0.6 FALL=1 TD=5.999875e-09") in deck
    assert "ezv_from zv_from 0 ff1/CLK 0 1" in deck and "ezv_to zv_to 0 ff2/D 0 1" in deck


@pytest.mark.unit
def test_complete_deck_refuses_a_liberty_of_another_supply():
    w = WrittenPath("fall", WRITTEN, SUBCKTS, Path("."))
    with pytest.raises(PathError, match="differs from the corner's 0.9 V"):
        complete_deck(w, None, vdd_v=0.9, temperature_c=-40.0, model_lib="cornerMOSlv.lib",
                      process="mos_tt")


# ------------------------------------------------------------------ real sta

def _shipped_liberty() -> Path:
    from zavsat.kit import resolve_kit
    return resolve_kit().liberty("sg13g2_stdcell_typ_1p20V_25C.lib")


def test_real_sta_reads_the_fixture_without_warning(tmp_path):
    out = sta.read_check([_shipped_liberty()], CASE / "zavsat_path.v", "zavsat_path",
                         CASE / "zavsat_path.spef", CASE / "zavsat_path.sdc", workdir=tmp_path)
    steps = [line.split()[2] for line in out.splitlines() if line.startswith("ZAVSAT step ")]
    assert steps == ["liberty", "verilog", "link", "spef", "sdc", "derate", "analysis"]
    assert "ZAVSAT read_ok" in out
    assert sta.problems(out) == []
    assert (tmp_path / "vars.tcl").read_text().count("set ") >= 7


def test_real_sta_warning_raises(tmp_path):
    bad = tmp_path / "bad.sdc"
    bad.write_text((CASE / "zavsat_path.sdc").read_text() + "set_load 0.01 [get_ports no_such_port]\n")
    with pytest.raises(sta.StaError, match=r"\[sdc .*bad\.sdc\] Warning"):
        sta.read_check([_shipped_liberty()], CASE / "zavsat_path.v", "zavsat_path",
                       CASE / "zavsat_path.spef", bad, workdir=tmp_path / "w")
