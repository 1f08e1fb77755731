"""Tests of the node's strobe coupling read from an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

from benches import coupling

ROOT = Path(__file__).resolve().parent.parent

NETS = "node az xcomparator_azb arm inj " + " ".join(
    f"xtrim_enable{bit} xtrim_disable{bit}" for bit in range(5))


def netlist(capacitors, nets=NETS):
    """A small extracted core: every net on one dummy device, and the capacitors given."""
    return "\n".join([
        "* pixel_core, extracted by Magic",
        "X0 vss vss cap_cmim l=2u w=2u",
        ".subckt pixel_core in col vss",
        "X1 " + nets + " dummy",
        "X2 node sf cap_cmim l=2u w=2u",
        *capacitors,
        ".ends pixel_core",
    ])


def test_known_couplings_add_up_in_both_orders():
    text = netlist(["Cw1 az node 30e-18", "Cw2 node az 12a", "Cw3 xcomparator_azb node 0.25f",
                    "Cw4 arm vss 1e-15", "Cw5 node vss 2e-15"])
    found = coupling.strobe_couplings(text)
    assert found["az"] == pytest.approx(42.0)
    assert found["azb"] == pytest.approx(250.0)
    assert found["arm"] == 0.0
    assert found["inj"] == 0.0
    assert set(found) == {"az", "azb", "arm", "inj", *(f"{kind}{bit}" for kind in ("enable", "disable")
                                                            for bit in range(5))}


def test_the_mim_units_and_other_subcircuits_do_not_count():
    text = netlist(["Cw1 node xtrim_enable3 5e-18"]) + "\n.subckt other node az\nC9 node az 1p\n.ends other\n"
    found = coupling.strobe_couplings(text)
    assert found["enable3"] == pytest.approx(5.0)
    assert found["az"] == 0.0


@pytest.mark.parametrize("arm, az, name, value", [(50, 40, "arm", 50.0), (40, 50, "az", 50.0)])
def test_the_largest_is_picked_in_both_orders(arm, az, name, value):
    text = netlist([f"Cw1 node arm {arm}e-18", f"Cw2 node az {az}e-18"])
    assert coupling.largest(coupling.strobe_couplings(text)) == (name, pytest.approx(value))


def test_continuation_lines_are_joined():
    text = netlist(["Cw1 node", "+ xtrim_disable0 7e-18"])
    assert coupling.strobe_couplings(text)["disable0"] == pytest.approx(7.0)


@pytest.mark.parametrize("line", ["Cw1 node az 1.2xyz", "Cw1 node az", "Cw1 node az abc"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(coupling.NetlistError):
        coupling.strobe_couplings(netlist([line]))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(coupling.NetlistError, match="pixel_core"):
        coupling.strobe_couplings(".subckt other node az\nC1 node az 1f\n.ends other\n")


def test_a_core_without_its_ends_fails():
    text = netlist(["Cw1 node az 1f"]).replace(".ends pixel_core", "")
    with pytest.raises(coupling.NetlistError, match="pixel_core"):
        coupling.strobe_couplings(text)


def test_a_renamed_strobe_fails():
    with pytest.raises(coupling.NetlistError, match="xcomparator_azb"):
        coupling.strobe_couplings(netlist([], nets=NETS.replace("xcomparator_azb", "azb")))


def run_bench(tmp_path, environment):
    return subprocess.run([sys.executable, "-m", "benches.coupling"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", **environment})


def test_the_bench_prints_each_figure_and_the_largest(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(netlist(["Cw1 node xcomparator_azb 80e-18", "Cw2 arm node 30e-18"]))
    result = run_bench(tmp_path, {"SIGNOFF_NETLIST": str(path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "azb_af = 80.0" in lines
    assert "arm_af = 30.0" in lines
    assert lines[-1] == "largest_af = 80.0"


def test_the_bench_fails_without_a_netlist(tmp_path):
    assert run_bench(tmp_path, {}).returncode != 0
    assert run_bench(tmp_path, {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}).returncode != 0
