from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: str


SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


def cell_modules():
    from etchloop.cells import dand2, dxor2, fill, inv, tap, tie

    found = {}
    for module in (inv, dand2, dxor2, tie, tap, fill):
        for name in module.NAMES:
            found[name] = module
    return found


def ports(module, name):
    return list(module.INPUTS) + SUPPLIES + list(module.OUTPUTS)
