from etchloop.cells import ports
from etchloop.pcell import MODELS

GENERATOR = "etchloop.schematic"


def fingers(device, sizes):
    size = sizes[device.size]
    return int(size.get("fingers", 1))


def netlist(name, module, sizes):
    """The cell's SPICE subcircuit, from its topology and sizes alone."""
    lines = [f"* {name}, written by {GENERATOR} from the topology and cells/sizes.toml", f".subckt {name} {' '.join(ports(module, name))}"]
    for device in module.topology(name):
        size = sizes[device.size]
        for finger in range(fingers(device, sizes)):
            suffix = f"_{finger}" if fingers(device, sizes) > 1 else ""
            lines.append(
                f"X{device.name}{suffix} {device.drain} {device.gate} {device.source} {device.bulk} "
                f"{MODELS[device.kind]} w={_um(size['w'])} l={_um(size['l'])}"
            )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")
