# Tests of the wiring capacitance sum of the extracted core

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "net_caps.py"

NETLIST = """* made-up extracted netlist
.subckt rx_core pd rep_in vg out ntail vdda vddd vss
Cw0 tia_out vss 2f
Cw1 rep_out tia_out 0.5f
Cw2 pd vss 1e-15
Cw3 rep_in vdda 3f
Cw4 rep_out vss 1f
Cw5 xslicer_n1p xslicer_n1m 0.2f
Cw6 xslicer_a1p vss 0.3f
Cw7 xslicer_a1m vss 0.3f
Cw10 xslicer_a2p xslicer_a1p 0.6f
Cw11 xslicer_a2m vss 0.7f
Cw8 xslicer_limp xslicer_limm 0.1f
Cw9 xslicer_conv vdda 0.4f
X0 tia_out pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def run(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_sums_each_net(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in result.stdout.splitlines()[1:]}
    assert rows["tia_out"] == [2.5, 2.0, 0.5]
    assert rows["rep_out"] == [1.5, 1.0, 0.5]
    assert rows["pd"] == [1.0, 1.0, 0.0]
    assert rows["rep_in"] == [3.0, 0.0, 3.0]
    assert rows["xslicer_n1p"] == rows["xslicer_n1m"] == [0.2, 0.0, 0.2]
    assert rows["xslicer_a1m"] == [0.3, 0.3, 0.0]
    assert rows["xslicer_a1p"] == [0.9, 0.3, 0.6]
    assert rows["xslicer_a2p"] == [0.6, 0.0, 0.6]
    assert rows["xslicer_a2m"] == [0.7, 0.7, 0.0]
    assert rows["xslicer_conv"] == [0.4, 0.0, 0.4]


def test_missing_net_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("Cw2 pd vss 1e-15\n", ""))
    assert result.returncode != 0
    assert "pd" in result.stderr


def test_missing_slicer_net_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("Cw9 xslicer_conv vdda 0.4f\n", ""))
    assert result.returncode != 0
    assert "xslicer_conv" in result.stderr


def test_missing_middle_stage_net_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("Cw11 xslicer_a2m vss 0.7f\n", ""))
    assert result.returncode != 0
    assert "xslicer_a2m" in result.stderr


def test_unreadable_line_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("Cw0 tia_out vss 2f", "Cw0 tia_out vss 2f m=2"))
    assert result.returncode != 0



def test_named_nets_only(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.spice"), "rep_in", "pd"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in result.stdout.splitlines()[1:]}
    assert list(rows) == ["rep_in", "pd"]
    assert rows["rep_in"] == [3.0, 0.0, 3.0]


def test_named_net_without_wiring_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.spice"), "ibias"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ibias" in result.stderr
