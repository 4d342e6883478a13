"""The wake bench's gate-level logic in Icarus alone."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
NETLIST = ROOT / "build" / "sequencer" / "sequencer.v"


def test_wake_logic_counts(tmp_path):
    assert NETLIST.is_file(), "run make all first"
    binary = tmp_path / "anisig_wake_tb"
    sources = [ROOT / "tb" / "anisig_wake_tb.sv", ROOT / "tb" / "anisig_wake.sv", NETLIST,
               CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-s", "anisig_wake_tb", "-o", binary] + sources, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    assert re.findall(r"(?m)^failures = (\d+)$", done.stdout) == ["0"], done.stdout[-2000:]
