import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")


def netlist(tmp_path, cell="bias", **environment):
    build = tmp_path / "build"
    env = {**os.environ, "HOME": str(tmp_path / "home"), **environment}
    for name, value in environment.items():
        if value is None:
            env.pop(name)
    result = subprocess.run(["make", "-s", f"BUILD={build}", str(build / "xschem" / f"{cell}.spice")], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    return result, build / "xschem" / f"{cell}.spice"


def test_made_up_kit_fails_and_names_it(tmp_path):
    result, target = netlist(tmp_path, PDK="nokit")
    assert result.returncode != 0
    assert "no SKY130 kit" in result.stderr and "nokit" in result.stderr
    assert not target.exists()


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_unset_kit_takes_sky130a(tmp_path):
    result, target = netlist(tmp_path, PDK=None)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "IS MISSING" not in text
    assert text.splitlines()[1].split()[:3] == [".subckt", "bias", "EN"]


def test_subcircuit_without_ports_fails(tmp_path):
    # A stand-in xschem that writes a netlist whose subcircuit lost its ports
    # but whose devices are all there.
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "xschem"
    fake.write_text("#!/bin/sh\n"
                    "while [ \"$1\" != -o ]; do shift; done\n"
                    "printf '** bias\\n.subckt bias\\nR1 a b 1k\\n.ends\\n' > \"$2/bias.spice\"\n")
    fake.chmod(0o755)
    result, target = netlist(tmp_path, PATH=f"{tools}:{os.environ['PATH']}")
    assert result.returncode != 0
    assert "subcircuit with no ports" in result.stderr
    assert not target.exists()
