import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["cfb", "trim", "pseudores"])
def test_netlist_matches_its_generator(block):
    out = subprocess.run([sys.executable, str(ROOT / "ip" / f"gen_{block}.py")], check=True,
                         capture_output=True, text=True).stdout
    committed = (ROOT / "ip" / f"ctia_{block}.sp").read_text()
    assert out.rstrip("\n") == committed.rstrip("\n"), f"ip/ctia_{block}.sp differs from ip/gen_{block}.py's output"
    assert committed.splitlines()[0] == f"* Written by ip/gen_{block}.py"
