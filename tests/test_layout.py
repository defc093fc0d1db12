import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "layout/primitives.tcl"
LEAVES = ["ptat_core", "res_array", "ptat_mirror", "ptat_rotate", "ctat_cell", "current_switch", "integrator", "strongarm"]


def magic_rc():
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        pytest.fail(f"{rc} is missing")
    return rc


def draw(tmp_path, body):
    """A cell drawn with the primitives in a folder of its own, and magic's result."""
    script = tmp_path / "draw_probe.tcl"
    script.write_text(f"source {PRIMITIVES}\nstart probe\n{body}\nfinish probe\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    return result, tmp_path / "build/gds/probe.gds"


# pins and the metal above them

def test_a_pin_under_another_net_fails(tmp_path):
    result, gds = draw(tmp_path, """
rect metal1 0 0 0.4 3
pin a metal1 0 1.3 0.4 1.7
rect metal2 -1 1.2 1.4 1.8
pin b metal2 -1 1.2 -0.6 1.8
""")
    assert result.returncode != 0
    assert "a under b" in result.stdout + result.stderr
    assert not gds.exists()


def test_a_pin_under_its_own_net_passes(tmp_path):
    result, gds = draw(tmp_path, """
rect metal1 0 0 0.4 3
pin a metal1 0 1.3 0.4 1.7
via1 0.2 1.5
rect metal2 -1 1.3 0.4 1.7
rect metal2 -1 2.4 1.4 3.0
pin b metal2 -1 2.4 -0.6 3.0
""")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "probe:" in result.stdout and gds.is_file()


def test_a_rule_error_deletes_the_gds(tmp_path):
    result, gds = draw(tmp_path, """
rect metal1 0 0 0.05 3
pin a metal1 0 1.3 0.05 1.7
""")
    assert result.returncode != 0
    assert "drc errors" in result.stderr
    assert not gds.exists()


# the kit's generator

def test_a_clamped_generator_value_fails(tmp_path):
    result, gds = draw(tmp_path, """
set unit [device sky130_fd_pr__cap_mim_m3_1 {w 33.2 l 33.2}]
place $unit 0 0
pin a metal1 -40 0 -39 1
""")
    assert result.returncode != 0
    assert "drawn with w 30" in result.stderr and "for w 33.2" in result.stderr
    assert not gds.exists()


def test_a_value_in_range_draws(tmp_path):
    result, gds = draw(tmp_path, """
set unit [device sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5}]
place $unit 0 0
ring psd psc -20 -20 20 20 0.8
pin vssa metal1 -20 -20 -19.2 -19.2
""")
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file()


# the drawn leaves

@pytest.mark.parametrize("leaf", LEAVES)
def test_every_leaf_draws_with_the_primitives(leaf):
    text = (ROOT / f"layout/draw_{leaf}.tcl").read_text()
    assert "source layout/primitives.tcl" in text
    assert f"start {leaf}" in text and text.rstrip().endswith(f"finish {leaf}")
    assert not re.search(r"^proc (rect|via1|riser|track|span|pin|device|place|ring) ", text, re.MULTILINE)


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_extracted_leaf_ties_its_substrate(leaf):
    result = subprocess.run(["signoff", "extract", f"signoff/{leaf}.toml"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / f"build/extracted/{leaf}.spice").read_text()
    ports = re.search(rf"^\.subckt {leaf} (.*)$", text, re.MULTILINE)
    assert ports and "vssa" in ports[1].split()
    assert "untied" not in text.lower()
