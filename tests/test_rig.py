"""Tests of the rig's deck assembly and log reading"""

import pytest

from benches import rig


def test_includes_are_written_in(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\nvx a 0 $ROOT/x\n")
    (tmp_path / "outer.spice").write_text("* outer\n.include inner.spice\n.include /abs/kept.lib\n")
    text = rig.expand(tmp_path / "outer.spice")
    assert "r1 a b 1k" in text
    assert f"{rig.ROOT}/x" in text
    assert ".include /abs/kept.lib" in text


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include a.spice\n")
    with pytest.raises(rig.SimulationError):
        rig.expand(tmp_path / "a.spice")


def test_problems_find_errors_and_failed_measures():
    log = "ok line\nError: Transient op failed, timestep too small\nmeas tran x when v(a)=1 failed!\npeak = 1.0\n"
    assert len(rig.problems(log)) == 2


def test_clean_log_has_no_problems():
    assert rig.problems("Doing analysis at TEMP = 27\npeak = 1.0 at= 2e-6\n") == []


@pytest.mark.parametrize("level, bit", [(1.19, 1), (0.01, 0), (1.05, 1), (0.15, 0)])
def test_logic_levels(level, bit):
    assert rig.digital(level, 1.2) == bit


def test_a_level_between_fails():
    with pytest.raises(rig.SimulationError):
        rig.digital(0.6, 1.2)


def test_trim_code_reads_bits_in_order():
    found = {"trim0_v": 1.2, "trim1_v": 0.0, "trim2_v": 0.0, "trim3_v": 1.2, "trim4_v": 0.0}
    assert rig.trim_code(found, 1.2) == 9
    found = {"trim0_v": 0.0, "trim1_v": 0.0, "trim2_v": 1.2, "trim3_v": 0.0, "trim4_v": 1.2}
    assert rig.trim_code(found, 1.2) == 20


def test_trim_code_needs_every_bit():
    with pytest.raises(Exception):
        rig.trim_code({"trim0_v": 1.2}, 1.2)


def test_cosimulation_files_are_linked(tmp_path, monkeypatch):
    target = tmp_path / "Logic.vvp"
    target.write_text("")
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("")
    (tmp_path / "deck.spice").write_text(f'.model logic d_cosim simulation="ivlng" sim_args=["{target}"]\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    channel = rig.Rig(tmp_path, tmp_path / "deck.spice")
    assert 'sim_args=["./cosim0"]' in channel.circuit
    assert (tmp_path / "cosim0").resolve() == target


def test_rig_needs_the_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(rig.SimulationError):
        rig.Rig(tmp_path, tmp_path / "deck.spice")


def test_finer_cuts_the_largest_step_of_every_transient():
    control = ["save v(hit)", "tran 1n 2.1e-06 0 5n", "meas tran x max v(hit)", "  TRAN 1n 4u 0 10n  "]
    assert rig.finer(control) == ["save v(hit)", "tran 1n 2.1e-06 0 1n", "meas tran x max v(hit)", "  TRAN 1n 4u 0 1n  "]


def test_finer_refuses_a_run_without_a_largest_step():
    with pytest.raises(rig.SimulationError):
        rig.finer(["save v(hit)", "tran 1n 2u"])


def test_a_time_reversal_is_recognised():
    assert rig.REVERSAL.search("Error: time reversal (1.5e-07->1.479816123e-07) in Icarus Shim VPI!")
    assert not rig.REVERSAL.search("Doing analysis at TEMP = 27")
