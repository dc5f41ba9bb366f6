"""Finger merge tests."""

import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
SPEC = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """\
* core, extracted
.subckt core in out vdda vss
X0 out in vdda vdda sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 vdda in out vdda sg13_lv_pmos ad=0.25p pd=1.38u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 out in vss rppd w=2u l=26u
C0 out in 0.5f
.ends core
"""


def test_parallel_fingers_either_way_round_become_one_device():
    lines, fingers, devices = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, devices) == (4, 3)
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert pmos == ["X0 out in vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.69p as=0.59p pd=4.38u ps=4.06u"]


def test_other_lengths_and_elements_stay_apart():
    lines, _, _ = merge_fingers.merge(NETLIST.splitlines())
    nmos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(nmos) == 2
    assert "X4 out in vss rppd w=2u l=26u" in lines
    assert "C0 out in 0.5f" in lines


def test_device_without_its_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X9 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u l=0.13u"])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X9 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1q l=0.13u"])


def test_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    run = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")], capture_output=True)
    assert run.returncode != 0


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                         capture_output=True)
    assert run.returncode != 0
