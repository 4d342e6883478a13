"""The sequencer's self-checking Icarus testbench and reset test."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench(tmp_path):
    binary = tmp_path / "sequencer_tb"
    subprocess.run(["iverilog", "-g2012", "-o", binary, ROOT / "tb" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv"], check=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)$", done.stdout))
    assert figures == {"failures": "0", "unknown_outputs": "0"}, done.stdout[-2000:]


def test_sequencer_reset(tmp_path):
    binary = tmp_path / "sequencer_reset_tb"
    sources = [ROOT / "tb" / "sequencer_reset_tb.sv", ROOT / "tb" / "anisig_logic.sv", ROOT / "rtl" / "sequencer.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_reset_tb", "-o", binary] + sources, check=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"(?m)^(unknown_outputs|reset_failures) = (\d+)$", done.stdout))
    assert figures == {"unknown_outputs": "0", "reset_failures": "0"}, done.stdout[-2000:]
