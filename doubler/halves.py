"""Pump halves in a flattened netlist"""

from dataclasses import dataclass

from doubler.netlist import NetlistError

FLYING = "cap_cmim"


@dataclass
class Switch:
    """Devices in parallel between two channel nets, with one gate."""
    devices: list
    channel: tuple
    gate: str

    @property
    def nets(self):
        """Every net that a terminal of the switch touches."""
        return sorted({net for device in self.devices for net in device.nodes})


@dataclass
class Half:
    """One pump half: flying capacitor, its four switches and what else loads its top plate."""
    top: str
    bottom: str
    flying: list
    charge: Switch
    output: Switch
    pull_down: Switch
    pull_up: Switch
    parasitic: list


def is_mos(device, polarity, family=""):
    """Whether device is a MOS transistor of that polarity (nmos or pmos) and model family."""
    return device.model.startswith(family) and polarity in device.model and len(device.nodes) == 4


def switch(devices, between, what):
    """The devices, all MOS in parallel between the two nets, as one switch."""
    if not devices:
        raise NetlistError(f"no {what} found")
    gates = {device.nodes[1] for device in devices}
    if len(gates) != 1:
        raise NetlistError(f"the {what} devices have {len(gates)} gates ({', '.join(sorted(gates))})")
    return Switch(devices, tuple(between), gates.pop())


def across(devices, one, other, polarity, family=""):
    """MOS devices whose drain and source are the two nets, in either order."""
    return [device for device in devices
            if is_mos(device, polarity, family) and {device.nodes[0], device.nodes[2]} == {one, other}]


def find_halves(devices, vdd, vss, vout):
    """Every pump half: a top plate joined to vdd by an hv NMOS, to vout by an hv PMOS, and to MIM units."""
    tops = set()
    for device in devices:
        if is_mos(device, "pmos", "sg13_hv") and vout in (device.nodes[0], device.nodes[2]):
            other = device.nodes[2] if device.nodes[0] == vout else device.nodes[0]
            if other != vout:
                tops.add(other)
    tops = sorted(top for top in tops if across(devices, top, vdd, "nmos", "sg13_hv")
                  and any(device.model == FLYING and top in device.nodes for device in devices))
    if not tops:
        raise NetlistError("no top plate joined to VDD by an hv NMOS, to VOUT by an hv PMOS and to a MIM unit")
    return [half(devices, top, vdd, vss, vout) for top in tops]


def half(devices, top, vdd, vss, vout):
    """The half whose top plate is top."""
    flying = [device for device in devices if device.model == FLYING and top in device.nodes]
    bottoms = {device.nodes[1] if device.nodes[0] == top else device.nodes[0] for device in flying}
    if len(bottoms) != 1:
        raise NetlistError(f"the MIM units on {top} reach {len(bottoms)} bottom plates ({', '.join(sorted(bottoms))})")
    bottom = bottoms.pop()
    if bottom in (vdd, vss, vout):
        raise NetlistError(f"the MIM units on {top} end on the supply net {bottom}")

    # find the four switches
    charge = switch(across(devices, top, vdd, "nmos", "sg13_hv"), (vdd, top), f"charge switch of {top}")
    output = switch(across(devices, top, vout, "pmos", "sg13_hv"), (top, vout), f"output switch of {top}")
    pull_down = switch(across(devices, bottom, vss, "nmos"), (bottom, vss), f"bottom-plate pull-down of {bottom}")
    pull_up = switch(across(devices, bottom, vdd, "pmos"), (vdd, bottom), f"bottom-plate pull-up of {bottom}")

    # collect the rest of the top plate's load
    taken = {id(device) for device in flying + charge.devices + output.devices}
    parasitic = [device for device in devices if top in device.nodes and id(device) not in taken]
    return Half(top, bottom, flying, charge, output, pull_down, pull_up, parasitic)
