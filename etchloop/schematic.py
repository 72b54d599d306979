from etchloop.cells import ports
from etchloop.pcell import MODELS

GENERATOR = "etchloop.schematic"


def fingers(device, sizes):
    size = sizes[device.size]
    return int(size.get("fingers", 1))


def device_lines(name, module, sizes, net=lambda name: name, prefix=""):
    """One SPICE line a finger, from the topology and sizes, with nets renamed by net()."""
    lines = []
    for device in module.topology(name):
        size = sizes[device.size]
        count = fingers(device, sizes)
        for finger in range(count):
            suffix = f"_{finger}" if count > 1 else ""
            terminals = " ".join(net(n) for n in (device.drain, device.gate, device.source, device.bulk))
            lines.append(f"X{prefix}{device.name}{suffix} {terminals} {MODELS[device.kind]} w={_um(size['w'])} l={_um(size['l'])}")
    return lines


def netlist(name, module, sizes):
    """The cell's SPICE subcircuit, from its topology and sizes alone."""
    lines = [f"* {name}, written by {GENERATOR} from the topology and cells/sizes.toml", f".subckt {name} {' '.join(ports(module, name))}"]
    lines += device_lines(name, module, sizes)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")
