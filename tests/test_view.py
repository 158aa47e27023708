import pytest
from conftest import CASES

from rioquell.view import TRANSISTORS, View, ViewError, summed

SCHEMATIC = (CASES / "view" / "schematic.sp").read_text()
EXTRACTED = (CASES / "view" / "extracted.sp").read_text()

FINGERS = {
    "xmatch.xm1": ["x0", "x1"],
    "xmatch.xm2": ["x2", "x3", "x4"],
    "xfollower.xm5": ["x12", "x13"],
    "xbuffer.xm6": ["x14", "x15"],
    "xbias.xn2": ["x16", "x17"],
    "xmatch.xrf": ["x22"],
    "xfollower.xrg": ["x24"],
}


def schematic():
    return View(SCHEMATIC)


def extraction(text=EXTRACTED):
    return View(text, SCHEMATIC)


def without(text, *names):
    return "\n".join(line for line in text.splitlines() if not line.startswith(tuple(f"{name} " for name in names)))


def test_views_are_told_apart():
    assert not schematic().flat
    assert extraction().flat
    with pytest.raises(ViewError, match="needs the schematic"):
        View(EXTRACTED)
    with pytest.raises(ViewError, match="no subcircuit lna"):
        View(SCHEMATIC.replace("lna", "amplifier"))


@pytest.mark.parametrize("path", FINGERS)
def test_each_role_found_in_both_views(path):
    assert [device.name for device in schematic().devices(path)] == [path]
    assert [device.name for device in extraction().devices(path)] == FINGERS[path]


def test_fingers_in_either_order_of_drain_and_source():
    devices = extraction().devices("xbias.xn2")
    assert [device.nets for device in devices] == [("xbias_pgate", "xbias_ngate", "xbias_degen", "vss"),
                                                   ("xbias_degen", "xbias_ngate", "xbias_pgate", "vss")]


def test_fingers_are_summed():
    currents = {"@n.xlna.x16.nsg13_lv_nmos[ids]": 3e-5, "@n.xlna.x17.nsg13_lv_nmos[ids]": 2e-5}
    probes = extraction().probes("xbias.xn2", "ids")
    assert probes == list(currents)
    assert summed(probes, currents.__getitem__) == pytest.approx(5e-5)
    assert schematic().probes("xbias.xn2", "ids") == ["@n.xlna.xbias.xn2.nsg13_lv_nmos[ids]"]
    with pytest.raises(ViewError, match="nothing"):
        summed([], currents.__getitem__)


def test_nets_and_nodes():
    assert schematic().node("xbias.pgate") == "xlna.xbias.pgate"
    assert extraction().node("xbias.pgate") == "xlna.xbias_pgate"
    assert extraction().vector("xfollower.g") == "v(xlna.xfollower_g)"
    for view in (schematic(), extraction()):
        assert view.node("in") == "in"
        assert view.node("vss") == "0"
        assert view.node("s") == "xlna.s"
    with pytest.raises(ViewError, match="xunit_sn"):
        extraction().node("xunit.sn")


def test_noise_pattern_and_parameter_names():
    view = extraction()
    finger = view.devices("xmatch.xm1")[0]
    assert view.noise_pattern(finger) == "*.x0.*"
    assert view.parameter(finger, "vdss") == "@n.xlna.x0.nsg13_lv_nmos[vdss]"
    assert schematic().noise_pattern(schematic().devices("xmatch.xm1")[0]) == "*.xmatch.xm1.*"


def test_missing_role_fails():
    for view in (schematic(), extraction()):
        with pytest.raises(ViewError, match="0 devices xmatch.xm9"):
            view.devices("xmatch.xm9")
    with pytest.raises(ViewError, match="holds nothing for xlna.xfollower.xm5"):
        extraction(without(EXTRACTED, "X12", "X13")).devices("xfollower.xm5")
    with pytest.raises(ViewError, match="holds nothing for xlna.xmatch.xrf"):
        extraction(without(EXTRACTED, "X22")).devices("xmatch.xrf")


def test_wrong_finger_count_fails():
    with pytest.raises(ViewError, match="1 fingers for xlna.xmatch.xm1, whose schematic ng add to 2"):
        extraction(without(EXTRACTED, "X1")).devices("xmatch.xm1")
    extra = EXTRACTED.replace("X2 ", "X30 vdd xmatch_pg xmatch_drain vdd sg13_lv_pmos w=10u l=0.13u\nX2 ")
    with pytest.raises(ViewError, match="4 fingers for xlna.xmatch.xm2, whose schematic ng add to 3"):
        extraction(extra).devices("xmatch.xm2")


def test_devices_told_apart_only_by_unnamed_nets_form_a_group():
    view = extraction()
    with pytest.raises(ViewError, match="cannot tell xlna.xu0.xmn apart from xlna.xu1.xmn"):
        view.devices("xu0.xmn")
    assert [device.name for device in view.devices("xu1.xsn")] == ["x10", "x11"]

    groups = {group.label: group for group in view.groups(TRANSISTORS)}
    units = groups["xu0_xu1.xmn"]
    assert [member.path for member in units.members] == ["xlna.xu0.xmn", "xlna.xu1.xmn"]
    assert [device.name for device in units.devices] == ["x6", "x7"]
    assert units.share(units.devices[0]) == 1.0
    assert groups["xu0.xsn"].share(groups["xu0.xsn"].devices[0]) == 0.5
    assert sum(len(group.devices) for group in groups.values()) == 21


def test_schematic_groups_are_its_devices_in_order():
    groups = schematic().groups(TRANSISTORS)
    assert [group.label for group in groups] == [
        "xmatch.xm1", "xmatch.xm2", "xmatch.xpm", "xu0.xmn", "xu0.xsn", "xu1.xmn", "xu1.xsn", "xfollower.xm5",
        "xbuffer.xm6", "xbias.xn2", "xbias.xp1", "xbias.xp2", "xbias.xn13"]
    assert all(group.share(group.devices[0]) == 1.0 for group in groups)


def test_dummy_is_left_out_and_a_stray_device_fails():
    assert "x21" not in {device.name for group in extraction().groups(TRANSISTORS) for device in group.devices}
    stray = EXTRACTED.replace("X21 ", "X31 xmatch_drain in vss vss sg13_lv_nmos w=1u l=0.13u\nX21 ")
    with pytest.raises(ViewError, match="1 devices of the extraction stand for no schematic device, first "
                                        "xlna.x31"):
        extraction(stray).groups(TRANSISTORS)


def test_probe_in_the_schematic_at_either_terminal():
    probe = schematic().probe("xmatch.xrf", "x", "feedback")
    lines = probe.cells.splitlines()
    assert "XRF in feedback vss rppd w=4u l=4u b=0" in lines
    assert lines[lines.index(".ends loop_match") - 2:lines.index(".ends loop_match")] == [
        "VFEEDBACK x feedback dc 0 ac 1", "IFEEDBACK vss x dc 0 ac 0"]
    assert "XMATCH in x vbp vdd vss loop_match" in lines
    assert ".subckt loop_lna in out t0 vbp vdd vss" in lines
    assert (probe.top, probe.node, probe.series, probe.shunt) == (
        "loop_lna", "xlna.x", "v.xlna.xmatch.vfeedback", "i.xlna.xmatch.ifeedback")

    probe = schematic().probe("xfollower.xrg", "vg", "servo")
    lines = probe.cells.splitlines()
    assert "XRG servo g vss rppd w=0.5u l=38u b=0" in lines
    assert "VSERVO vg servo dc 0 ac 1" in lines and "ISERVO vss vg dc 0 ac 0" in lines
    assert (probe.node, probe.series) == ("xlna.vg", "v.xlna.xfollower.vservo")


def test_probe_in_the_extraction_at_either_terminal():
    probe = extraction().probe("xmatch.xrf", "x", "feedback")
    lines = probe.cells.splitlines()
    assert lines[0] == ".subckt loop_lna in out t0 vbp vdd vss"
    assert "X22 in feedback vss rppd l=4u w=4u b=0" in lines
    assert lines[-3:] == ["VFEEDBACK x feedback dc 0 ac 1", "IFEEDBACK vss x dc 0 ac 0", ".ends loop_lna"]
    assert "X1 x in vss vss sg13_lv_nmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.13u pre_layout=0" in lines
    assert (probe.top, probe.node, probe.series, probe.shunt) == (
        "loop_lna", "xlna.x", "v.xlna.vfeedback", "i.xlna.ifeedback")

    lines = extraction().probe("xfollower.xrg", "vg", "servo").cells.splitlines()
    assert "X24 servo xfollower_g vss rppd l=38u w=0.5u b=0" in lines

    # drawn with its terminals the other way round from the schematic
    lines = extraction().probe("xmatch.xrp", "vbp", "bias").cells.splitlines()
    assert "X23 xmatch_pg bias vss rppd l=38u w=0.5u b=0" in lines
    assert "VBIAS vbp bias dc 0 ac 1" in lines


def test_probe_refused_where_it_cannot_stand():
    for view in (schematic(), extraction()):
        with pytest.raises(ViewError, match="terminals on"):
            view.probe("xmatch.xrf", "vg", "feedback")
        with pytest.raises(ViewError, match="not a resistor"):
            view.probe("xmatch.xm1", "x", "feedback")
    with pytest.raises(ViewError, match="already a net of match"):
        schematic().probe("xmatch.xrf", "x", "pg")
    with pytest.raises(ViewError, match="already a net of the extraction"):
        extraction().probe("xmatch.xrf", "x", "vg")
