# ----------------------------------------------------------------------------
# fold.py  split transistors into fingers that fit a row
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class FoldError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name:  str
    kind:  str
    gate:  str
    left:  str
    right: str
    w:     int


def row_height(template, kind):
    if kind == "n":
        return template.n_diff_top - template.n_diff_bottom
    return template.p_diff_top - template.p_diff_bottom


def fold(netlist, template):
    fingers = []
    for device in netlist.devices:
        if device.l != template.gate_length:
            raise FoldError(f"{netlist.name}: {device.name} has l={device.l} nm, "
                            f"the template draws {template.gate_length} nm")
        height = row_height(template, device.kind)
        count  = device.ng
        while -(-device.w // count) > height:
            count += 1
        if device.w % count or (device.w // count) % template.grid:
            raise FoldError(f"{netlist.name}: {device.name} w={device.w} nm does not split "
                            f"into {count} fingers on the {template.grid} nm grid")
        width = device.w // count
        for index in range(count):
            ends = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
            fingers.append(Finger(name=f"{device.name}.{index}", kind=device.kind,
                                  gate=device.gate, left=ends[0], right=ends[1], w=width))
    return tuple(fingers)
