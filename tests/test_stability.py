"""Tests of the loop-gain bench: the injection arithmetic, the margin and the netlist rewrite"""

import math
import subprocess

import numpy as np
import pytest

from benches import stability

# Two-pole loop with loading on both sides of the break
# The return side is a Thevenin source of H v(loop_gate) behind r2 + rn, and the forward side loads
# it with rg and cg, so the loop gain is A0 / ((1 + s/p1) (1 + s/p2)) with A0 = 1000 / 2 = 500,
# p1 = 1 kHz and p2 = 1 / (2 pi cg ((r2 + rn) || rg)) = 1 MHz. A voltage or a current injection
# alone reads 1001 at low frequency, twice the true loop gain.
LOOP_DECK = """Two-pole loop with loading at the break
.param gm1=1m r1=100k gm2=1m r2=10k rn=10k rg=20k
.param c1={1/(6.283185307179586*1e3*100k)} cg={1/(6.283185307179586*1e6*10k)}
g1 amp 0 loop_gate 0 {gm1}
r1 amp 0 {r1}
c1 amp 0 {c1}
g2 0 back amp 0 {gm2}
r2 back 0 {r2}
rn back in {rn}
rg loop_gate 0 {rg}
cg loop_gate 0 {cg}
vprobe loop_gate in dc 0 ac 1
iprobe 0 loop_gate dc 0 ac 0
.control
ac dec 50 10 1g
write voltage.raw v(loop_gate) v(in) v(amp) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 1g
write current.raw v(loop_gate) v(in) v(amp) i(vprobe)
.endc
.end
"""

A0, P1, P2 = 500.0, 1e3, 1e6


def two_pole_by_hand(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/p1) (1 + jf/p2)), from the quadratic in f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


def two_pole(frequency, a0=A0, p1=P1, p2=P2):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


FREQUENCY = np.logspace(1, 9, 401)


@pytest.fixture(scope="module")
def loop_run(run_deck):
    return run_deck("loop", LOOP_DECK)


# Arithmetic

def test_the_combination_removes_the_loading_of_both_sides():
    thevenin = -1000 / (1 + 1j * FREQUENCY / 1e3)
    source_impedance = 20e3 * np.ones_like(FREQUENCY)
    load_admittance = 1 / 20e3 + 2j * math.pi * FREQUENCY * 15.9e-12
    loading = source_impedance * load_admittance

    # The two injections as the bench reads them
    forward = 1 / (1 - thevenin + loading)
    returned = forward - 1
    voltage = stability.voltage_ratio(returned, forward)
    joined = 1 / (load_admittance + (1 - thevenin) / source_impedance)
    probe = 1 - joined * load_admittance
    current = stability.current_ratio(probe)

    assert voltage[0].real == pytest.approx(1001, rel=1e-3)
    assert current[0].real == pytest.approx(1001, rel=1e-3)
    assert np.allclose(stability.loop_gain(voltage, current), -thevenin / (1 + loading), rtol=1e-9)


def test_two_pole_margin_matches_the_hand_figure():
    unity, margin_by_hand = two_pole_by_hand(A0, P1, P2)
    assert margin_by_hand == pytest.approx(65.6, abs=0.1)
    margin, at = stability.margin(FREQUENCY, two_pole(FREQUENCY))
    assert margin == pytest.approx(margin_by_hand, abs=0.1)
    assert at == pytest.approx(unity, rel=0.005)


def test_a_closer_second_pole_gives_less_margin():
    unity, margin_by_hand = two_pole_by_hand(A0, P1, 2e5)
    margin, at = stability.margin(FREQUENCY, two_pole(FREQUENCY, p2=2e5))
    assert margin_by_hand < 40
    assert margin == pytest.approx(margin_by_hand, abs=0.1)
    assert at == pytest.approx(unity, rel=0.005)


def test_the_gain_at_10_khz_is_read_in_db():
    assert stability.level_db(FREQUENCY, two_pole(FREQUENCY), 1e4) == pytest.approx(
        20 * math.log10(abs(two_pole(1e4))), abs=0.02)
    with pytest.raises(stability.LoopError, match="outside"):
        stability.level_db(FREQUENCY, two_pole(FREQUENCY), 5.0)


def crossing_loop(first_phase, second_phase):
    """A loop gain that falls through unity near 1 MHz, rises above it near 3 MHz and falls again
    near 10 MHz, with the phase at the two falling crossings given in degrees."""
    magnitude_db = np.interp(np.log10(FREQUENCY), np.log10([1e1, 1e6, 2e6, 4e6, 1e7, 1e9]), [40, 0, -3, 3, 0, -40])
    phase = np.interp(np.log10(FREQUENCY), np.log10([1e1, 1e6, 1e7, 1e9]), [-10, first_phase, second_phase, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, least", [(-100, -140, 40), (-140, -100, 40)])
def test_the_least_margin_of_several_crossings_is_taken(first, second, least):
    margin, at = stability.margin(FREQUENCY, crossing_loop(first, second))
    assert margin == pytest.approx(least, abs=2)
    assert at == pytest.approx(1e6 if first < second else 1e7, rel=0.02)


def test_positive_feedback_fails():
    with pytest.raises(stability.LoopError, match="positive feedback"):
        stability.margin(FREQUENCY, -two_pole(FREQUENCY))


def test_a_loop_that_never_crosses_unity_fails():
    with pytest.raises(stability.LoopError, match="start of the sweep"):
        stability.margin(FREQUENCY, two_pole(FREQUENCY) / 1e4)
    with pytest.raises(stability.LoopError, match="end of the sweep"):
        stability.margin(FREQUENCY[:200], two_pole(FREQUENCY[:200]) * 1e4)


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(FREQUENCY))),
    (FREQUENCY, np.where(FREQUENCY > 1e5, 0, two_pole(FREQUENCY))),
    (FREQUENCY[::-1], two_pole(FREQUENCY)),
    (FREQUENCY[:-1], two_pole(FREQUENCY)),
    (FREQUENCY[:1], two_pole(FREQUENCY[:1])),
])
def test_a_garbled_response_fails(frequency, values):
    with pytest.raises(stability.LoopError):
        stability.margin(frequency, values)


# Both injections in ngspice

def test_ngspice_injections_give_the_two_pole_margin(loop_run):
    frequency, voltage, current, gain = stability.read_runs(loop_run / "voltage.raw", loop_run / "current.raw")
    assert voltage[0].real == pytest.approx(1001, rel=0.01)
    assert current[0].real == pytest.approx(1001, rel=0.01)
    figures = dict(stability.report(frequency, voltage, current, gain))
    unity, margin_by_hand = two_pole_by_hand(A0, P1, P2)
    assert figures["phase_margin_deg"] == pytest.approx(margin_by_hand, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["loop_gain_10khz_db"] == pytest.approx(20 * math.log10(abs(two_pole(1e4))), abs=0.05)
    assert figures["open_loop_gain_db"] == pytest.approx(20 * math.log10(100 / abs(1 + 10j)), abs=0.05)


def test_swapped_runs_fail(loop_run):
    with pytest.raises(stability.LoopError, match="step the break"):
        stability.read_runs(loop_run / "current.raw", loop_run / "voltage.raw")


def test_a_missing_vector_or_file_fails(loop_run, tmp_path):
    with pytest.raises(stability.LoopError, match="lacks"):
        stability.read_runs(loop_run / "voltage.raw", loop_run / "current.raw", probe="vother")
    with pytest.raises(ValueError, match="missing"):
        stability.read_runs(tmp_path / "none.raw", loop_run / "current.raw")
    (tmp_path / "garbled.raw").write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        stability.read_runs(tmp_path / "garbled.raw", loop_run / "current.raw")


def test_a_fallen_back_operating_point_fails():
    stability.operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(stability.rig.SimulationError, match="fell back"):
        stability.operating_point("Warning: source stepping failed\nNote: Transient op started\n")


# Input device and netlist rewrite

LISTING_SCHEMATIC = """
Circuit: * listing
   346 : n.xpixel.xamp.xinput.nsg13_lv_pmos xpixel.xamp.cascode in vdda vdda xpixel.xamp.xinput:sg13g2_lv_pmos_psp w=    1.6e-05
   347 : n.xpixel.xamp.xfeedback.nsg13_lv_pmos xpixel.xamp.lift vfb in vdda xpixel.xamp.xfeedback:sg13g2_lv_pmos_psp w=    2e-06
   348 : n.xbias_front.xinput.nsg13_lv_pmos xbias_front.stack xbias_front.base vdda vdda xbias_front.xinput:sg13g2_lv_pmos_psp w=    1.6e-05
   349 : n.xpixel.xamp.xcal.nsg13_lv_nmos xpixel.xamp.plate inj vcal 0 xpixel.xamp.xcal:sg13g2_lv_nmos_psp w=    3e-07
"""

# An extracted core: renamed devices, one split in two with drain and source in either order
LISTING_EXTRACTED = """
    12 : n.xpixel.x0.nsg13_lv_pmos xpixel.xamp_cascode in vdda vdda xpixel.x0:sg13g2_lv_pmos_psp w=    4e-06
    13 : n.xpixel.x1.nsg13_lv_pmos vdda in xpixel.xamp_cascode vdda xpixel.x1:sg13g2_lv_pmos_psp w=    4e-06
    14 : n.xpixel.x3.nsg13_lv_pmos xpixel.xamp_lift vfb in vdda xpixel.x3:sg13g2_lv_pmos_psp w=    2e-06
"""


def test_the_input_device_is_found_by_its_nets():
    found = stability.input_devices(LISTING_SCHEMATIC)
    assert [stability.hierarchy(device.instance) for device in found] == [("xpixel", "xamp", "xinput")]
    found = stability.input_devices(LISTING_EXTRACTED)
    assert [stability.hierarchy(device.instance) for device in found] == [("xpixel", "x0"), ("xpixel", "x1")]


def test_a_listing_without_the_input_device_fails():
    with pytest.raises(stability.LoopError, match="no PMOS"):
        stability.input_devices(LISTING_SCHEMATIC.replace(" in vdda vdda xpixel.xamp.xinput", " vfb vdda vdda xpixel.xamp.xinput"))
    with pytest.raises(ValueError):
        stability.input_devices("Circuit: * nothing here\n")


@pytest.mark.parametrize("instance", ["xpixel.xamp.xinput", "n.nsg13_lv_pmos", "n.xpixel.m1.nsg13_lv_pmos"])
def test_a_garbled_device_name_fails(instance):
    with pytest.raises(stability.LoopError):
        stability.hierarchy(instance)


SCHEMATIC = """* The cells of bench stability
.subckt charge_amp in out vcasp vfb vdda vss
xinput cascode in vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4
xcascode out vcasp cascode vdda sg13_lv_pmos w=32u l=0.3u ng=8
xfeedback out vfb in vdda sg13_lv_pmos w=2u l=5u
xcf out in cap_cmim w=2.53u l=2.53u
.ends charge_amp

.subckt pixel_core in amp vcasp vfb vdda vss
xamp in amp vcasp vfb vdda vss charge_amp
.ends pixel_core

* Rig
xpixel in amp vcasp vfb vdda 0
+ pixel_core
"""

EXTRACTED = """* pixel_core extracted
.subckt pixel_core in amp vcasp vfb vdda vss
X0 xamp_cascode in vdda vdda sg13_lv_pmos w=8u l=0.3u
+ ad=1.2p as = 2.1p
X1 vdda in xamp_cascode vdda sg13_lv_pmos w=8u l=0.3u
X2 amp vcasp xamp_cascode vdda sg13_lv_pmos w=32u l=0.3u
X3 amp vfb in vdda sg13_lv_pmos w=2u l=5u
X4 amp in cap_cmim w=2.53u l=2.53u
C0 in amp 0.9f
C1 in vss 3.1f
.ends

* Rig
xpixel in amp vcasp vfb vdda 0 pixel_core
"""


def lines_of(text):
    return [line for line in stability.statements(text) if line.strip() and not line.startswith("*")]


def test_a_schematic_hierarchy_passes_the_new_net_up():
    text = stability.break_gates(SCHEMATIC, [("xpixel", "xamp", "xinput")])
    lines = lines_of(text)
    assert "xinput cascode loop_gate vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4" in lines
    assert ".subckt charge_amp in out vcasp vfb vdda vss loop_gate" in lines
    assert "xamp in amp vcasp vfb vdda vss loop_gate charge_amp" in lines
    assert ".subckt pixel_core in amp vcasp vfb vdda vss loop_gate" in lines
    assert "xpixel in amp vcasp vfb vdda 0 loop_gate pixel_core" in lines
    assert "xfeedback out vfb in vdda sg13_lv_pmos w=2u l=5u" in lines
    assert "xcf out in cap_cmim w=2.53u l=2.53u" in lines


def test_an_extracted_core_moves_every_finger():
    text = stability.break_gates(EXTRACTED, [("xpixel", "x0"), ("xpixel", "x1")])
    lines = lines_of(text)
    assert "X0 xamp_cascode loop_gate vdda vdda sg13_lv_pmos w=8u l=0.3u ad=1.2p as=2.1p" in lines
    assert "X1 vdda loop_gate xamp_cascode vdda sg13_lv_pmos w=8u l=0.3u" in lines
    assert ".subckt pixel_core in amp vcasp vfb vdda vss loop_gate" in lines
    assert "xpixel in amp vcasp vfb vdda 0 loop_gate pixel_core" in lines
    assert "X3 amp vfb in vdda sg13_lv_pmos w=2u l=5u" in lines
    assert "C0 in amp 0.9f" in lines and "C1 in vss 3.1f" in lines
    assert text.count("loop_gate") == 4


DUMMIES = """
* Stand-ins for the kit's devices: a MOS is 1 kOhm from gate to bulk, a capacitor is open at DC
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 ad=0 as=0
rgate g b 1k
rdrain d b 1t
rsource s b 1t
.ends
.subckt cap_cmim a b w=1u l=1u
c1 a b 1f
.ends
vin in 0 1
vgate loop_gate 0 0.5
vsupply vdda 0 0
vcascode vcasp 0 0
vbias vfb 0 0
.control
op
print i(vin) i(vgate)
.endc
.end
"""


@pytest.mark.parametrize("netlist, paths, fingers", [
    (SCHEMATIC, [("xpixel", "xamp", "xinput")], 1),
    (EXTRACTED, [("xpixel", "x0"), ("xpixel", "x1")], 2),
])
def test_the_rewritten_netlist_runs_with_the_gate_off_the_input(netlist, paths, fingers, tmp_path):
    deck = "Rewritten netlist\n" + stability.break_gates(netlist, paths) + DUMMIES
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.strip().startswith("i(v"))
    assert float(values["i(vgate)"]) == pytest.approx(-0.5e-3 * fingers, rel=1e-6)
    assert abs(float(values["i(vin)"])) < 1e-9


@pytest.mark.parametrize("netlist, paths, message", [
    (SCHEMATIC, [], "no device"),
    (SCHEMATIC, [("xpixel", "xother", "xinput")], "no instance xother"),
    (SCHEMATIC, [("xpixel", "xamp", "xmissing")], "no device xmissing"),
    (SCHEMATIC.replace(".subckt charge_amp", ".subckt front_end").replace(".ends charge_amp", ".ends front_end"),
     [("xpixel", "xamp", "xinput")], "not defined"),
    (SCHEMATIC + "xsecond in amp vcasp vfb vdda 0 pixel_core\n", [("xpixel", "xamp", "xinput")], "called 2 times"),
    (SCHEMATIC.replace(".ends pixel_core", ""), [("xpixel", "xamp", "xinput")], "no .ends"),
    ("+ continued\n" + SCHEMATIC, [("xpixel", "xamp", "xinput")], "continuation"),
    (SCHEMATIC.replace("xinput cascode in vdda vdda", "xinput cascode in"), [("xpixel", "xamp", "xinput")], "too short"),
    (SCHEMATIC.replace("xcf out in", "xcf out loop_gate"), [("xpixel", "xamp", "xinput")], "already uses"),
])
def test_a_netlist_that_cannot_be_rewritten_fails(netlist, paths, message):
    with pytest.raises(stability.LoopError, match=message):
        stability.break_gates(netlist, paths)
