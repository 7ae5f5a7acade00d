# ------------------------------------------------------------------ #
# kit_devices.py  kit device cards of a block, copied as bench loads  #
# ------------------------------------------------------------------ #

from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "design"
KIT_PREFIX = "sky130_fd_pr__"

# C_X of the drawn cell at tt, for the lumped middle nodes of load replicas
REPLICA_CX_FF = 19.1


def device_lines(block):
    """Kit device cards of a design file by instance name, with continuations."""
    devices, current = {}, None
    for line in (DESIGN / f"{block}.spice").read_text().splitlines():
        if line.startswith("+") and current:
            devices[current].append(line)
            continue
        current = None
        fields = line.split()
        if fields and fields[0].startswith("x") and any(f.startswith(KIT_PREFIX) for f in fields):
            current = fields[0]
            devices[current] = [line]
    if not devices:
        raise ValueError(f"no kit devices in {block}.spice")
    return devices


def copy_device(cards, name, nets, copies, width=10):
    """A device card with its nets renamed and m set to the copy count."""
    fields = cards[0].split()
    model = next(index for index, field in enumerate(fields) if field.startswith(KIT_PREFIX))
    missing = [pin for pin in fields[1:model] if pin not in nets]
    if missing:
        raise ValueError(f"no bench net for {missing} of {name}")
    pins = [nets[pin] for pin in fields[1:model]]
    return [f"{name:<{width}} " + " ".join(pins + fields[model:]) + f" m={copies}"] + cards[1:]
