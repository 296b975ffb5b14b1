"""Netlist reading and pump half tests"""

from pathlib import Path

import pytest

from doubler import halves, netlist
from doubler.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def flat(text):
    """Devices of subcircuit doubler in the text."""
    return netlist.flatten(netlist.subcircuits(text), "doubler")


def test_flatten_names_nodes_as_ngspice():
    devices = flat((CASES / "pump_halves.spice").read_text())
    names = {device.name: device for device in devices}
    print(f"{len(devices)} devices, for example {sorted(names)[:4]}")
    assert len(devices) == 2 * 12 + 3
    assert names["xpump.xhalf_a.xmnc"].nodes == ["xpump.top_a", "xpump.xhalf_a.gn", "vdd", "vss"]
    assert names["xpump.xhalf_b.ctop"].value == "100f"
    assert names["xpump.xmm2"].nodes == ["xpump.vmax", "vdd", "vout", "xpump.vmax"]


def test_find_both_halves():
    found = halves.find_halves(flat((CASES / "pump_halves.spice").read_text()), "vdd", "vss", "vout")
    print([(half.top, half.bottom) for half in found])
    assert [half.top for half in found] == ["xpump.top_a", "xpump.top_b"]
    a = found[0]
    assert a.bottom == "xpump.xhalf_a.bot"
    assert len(a.flying) == 2
    assert [device.name for device in a.output.devices] == ["xpump.xhalf_a.xmpo1", "xpump.xhalf_a.xmpo2"]
    assert a.output.channel == ("xpump.top_a", "vout") and a.output.gate == "xpump.xhalf_a.gp"
    assert a.charge.channel == ("vdd", "xpump.top_a")
    assert a.pull_down.channel == ("xpump.xhalf_a.bot", "vss")
    assert a.pull_up.channel == ("vdd", "xpump.xhalf_a.bot")
    assert [device.name for device in a.parasitic] == ["xpump.xhalf_a.ctop"]
    assert a.output.nets == ["vout", "xpump.top_a", "xpump.vw", "xpump.xhalf_a.gp"]


def test_missing_switch_fails():
    text = (CASES / "pump_halves.spice").read_text().replace("XMb3p BOT B2 VDD VDD", "XMb3p BOT B2 VSS VDD")
    with pytest.raises(NetlistError, match="pull-up"):
        halves.find_halves(flat(text), "vdd", "vss", "vout")


def test_no_pump_fails():
    text = (CASES / "pump_halves.spice").read_text().replace("cap_cmim", "cap_rfcmim")
    with pytest.raises(NetlistError, match="no top plate"):
        halves.find_halves(flat(text), "vdd", "vss", "vout")


def test_switch_with_two_gates_fails():
    text = (CASES / "pump_halves.spice").read_text().replace("XMpo2 TOP GP", "XMpo2 TOP GN")
    with pytest.raises(NetlistError, match="2 gates"):
        halves.find_halves(flat(text), "vdd", "vss", "vout")


def test_garbled_netlists_fail():
    good = (CASES / "pump_halves.spice").read_text()
    for text, message in ((good.replace(".ends\n.subckt pump_core", ".subckt pump_core", 1), "opens inside"),
                          (good.replace("xhalf_b VDD VSS VOUT PH_B TOP_B VW VAUX half", "xhalf_b VDD VSS half"),
                           "gives 2 nodes"),
                          (good.replace("xpump VDD", "xpump m=2 VDD"), "m=2"),
                          (good.replace("Cpha PH_A VSS 15f", "Vpha PH_A VSS 0"), "kind"),
                          (good.replace("doubler", "top"), "no .subckt doubler")):
        with pytest.raises(NetlistError, match=message):
            flat(text)
        print(f"refused: {message}")


def test_read_text_follows_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{CASES / "pump_halves.spice"}"\n')
    text = netlist.read_text(tmp_path / "cells.spice")
    assert ".subckt pump_core" in text
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read_text(tmp_path / "missing.spice")


def test_continuation_and_comments():
    lines = netlist.statements("* title\nXM1 a b\n+ c d sg13_lv_nmos w = 1u ; note\n\n* done\n")
    assert lines == ["xm1 a b c d sg13_lv_nmos w=1u"]
    with pytest.raises(NetlistError):
        netlist.statements("+ orphan\n")
