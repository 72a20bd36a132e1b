"""The SDC of the flop-to-flop path check and the derates, from the configuration."""
from __future__ import annotations

from pathlib import Path

from ..config import Config


def sdc_text(cfg: Config, reset_port: str, data_ports=("d", "b")) -> str:
    s = cfg.sdc
    ins = " ".join(list(data_ports) + [reset_port])
    return (f"create_clock -name {s.clock_port} -period {s.clock_period_ns} [get_ports {s.clock_port}]\n"
            f"set_clock_transition {s.clock_input_transition_ns} [get_clocks {s.clock_port}]\n"
            f"set_input_transition {s.input_transition_ns} [get_ports {{{ins}}}]\n"
            f"set_load {s.output_load_pf} [all_outputs]\n"
            f"set_case_analysis {s.reset_case_analysis} [get_ports {reset_port}]\n")


def write_sdc(cfg: Config, path: Path, reset_port: str = "rst_n") -> Path:
    path = Path(path)
    path.write_text(sdc_text(cfg, reset_port))
    return path
