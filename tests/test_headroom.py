"""Tests of the listing reader and of the headroom bench's pick of the least margin"""

import pytest

from benches import headroom
from benches.listing import devices, net

SCHEMATIC = """
Circuit: * listing
   346 : n.xpixel.xamp.xinput.nsg13_lv_pmos xpixel.xamp.cascode in vdda vdda xpixel.xamp.xinput:sg13g2_lv_pmos_psp w=    1.6e-05     l=    5e-07
   347 : n.xpixel.xfollower.xsource.nsg13_lv_nmos sf vbn_sf 0 0 xpixel.xfollower.xsource:sg13g2_lv_nmos_psp w=    1.2e-05     l=    4e-06
   348 : n.xconverter.xcg.nsg13_lv_nmos xconverter.drain vcg col 0 xconverter.xcg:sg13g2_lv_nmos_psp w=    4e-05     l=    1.8e-07
   349 : n.xpixel.xamp.xshift.nr1 xpixel.xamp.lift amp 0 xpixel.xamp.xshift.dt xpixel.xamp.xshift:res_rppd l=    1.7e-04
"""

# The same devices as an extracted core gives them: renamed, inner nets written x1_n, source and
# drain in either order
EXTRACTED = """
    12 : n.xpixel.x17.nsg13_lv_pmos vdda in xpixel.xamp_cascode vdda xpixel.x17:sg13g2_lv_pmos_psp w=    1.6e-05
    13 : n.xpixel.x3.nsg13_lv_nmos 0 vbn_sf sf 0 xpixel.x3:sg13g2_lv_nmos_psp w=    1.2e-05
    14 : n.xconverter.xcg.nsg13_lv_nmos col vcg xconverter.drain 0 xconverter.xcg:sg13g2_lv_nmos_psp w=    4e-05
"""

ROLES = (
    headroom.role("charge_amp", "input", "pmos", "in", "xamp_cascode", "vdda"),
    headroom.role("follower", "sink", "nmos", "vbn_sf", "sf", "0"),
    headroom.role("column_converter", "common_gate", "nmos", "vcg", "xconverter.drain", "col"),
)


def test_devices_are_read_with_their_type_and_nets():
    found = devices(SCHEMATIC)
    assert [device.kind for device in found] == ["pmos", "nmos", "nmos"]
    assert found[0].instance == "n.xpixel.xamp.xinput.nsg13_lv_pmos"
    assert (found[0].drain, found[0].gate, found[0].source) == ("xamp_cascode", "in", "vdda")
    assert (found[2].drain, found[2].gate, found[2].source) == ("xconverter.drain", "vcg", "col")


@pytest.mark.parametrize("listing", [SCHEMATIC, EXTRACTED])
def test_roles_are_found_by_their_nets(listing):
    assigned = headroom.assign(ROLES, devices(listing))
    assert [len(matches) for matches in assigned.values()] == [1, 1, 1]
    assert assigned[ROLES[0]][0].kind == "pmos"


def test_extracted_names_give_the_same_nets():
    assert net("xpixel.xamp.cascode") == net("xpixel.xamp_cascode") == "xamp_cascode"
    assert net("xconverter.drain") == "xconverter.drain"
    assert net("VDDA") == "vdda"


def test_a_role_with_no_device_fails():
    missing = ROLES + (headroom.role("driver", "sink", "nmos", "vbn_out", "col", "xdriver_tail"),)
    with pytest.raises(ValueError, match="driver sink"):
        headroom.assign(missing, devices(SCHEMATIC))


def test_a_device_of_the_other_type_fills_no_role():
    swapped = SCHEMATIC.replace("xinput.nsg13_lv_pmos xpixel", "xinput.nsg13_lv_nmos xpixel").replace("lv_pmos_psp", "lv_nmos_psp")
    with pytest.raises(ValueError, match="charge_amp input"):
        headroom.assign(ROLES, devices(swapped))


@pytest.mark.parametrize("listing", ["", "Circuit: * listing\nNote: no devices\n", "346 n.x1 a b\ngarbled : : :\n"])
def test_an_empty_or_garbled_listing_fails(listing):
    with pytest.raises(ValueError):
        devices(listing)


def test_a_model_of_the_wrong_type_fails():
    with pytest.raises(ValueError):
        devices(SCHEMATIC.replace("xinput:sg13g2_lv_pmos_psp", "xinput:sg13g2_lv_nmos_psp"))


@pytest.mark.parametrize("vds, vdss, expected", [(0.25, 0.19, 0.06), (-0.25, -0.19, 0.06), (0.15, 0.19, -0.04)])
def test_margin_uses_magnitudes(vds, vdss, expected):
    assert headroom.margin(vds, vdss) == pytest.approx(expected)


def test_least_picks_the_smallest_in_either_order():
    pairs = [(0.120, "follower sink"), (0.031, "driver sink"), (0.065, "charge_amp input")]
    assert headroom.least(pairs) == (0.031, "driver sink")
    assert headroom.least(reversed(pairs)) == (0.031, "driver sink")
    assert headroom.least([(0.2, "a"), (-0.01, "b")]) == (-0.01, "b")
    assert headroom.least([(-0.01, "b"), (0.2, "a")]) == (-0.01, "b")


def test_least_of_nothing_fails():
    with pytest.raises(ValueError):
        headroom.least([])


def test_every_role_of_the_bench_is_distinct():
    signatures = [(each.kind, each.gate, each.channel) for each in headroom.ROLES]
    assert len(set(signatures)) == len(signatures)
