"""The netlist that a run used, flattened to its leaf devices with the nets of their blocks."""

import os
import re
import sys

MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
             "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
BLOCKS = ["chatrim_core", "chatrim_bias", "chatrim_trimdac", "chatrim_switch", "chatrim_divider"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "mil": 25.4e-6}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkg])?[a-z]*")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path, titled=False):
    """Lines of a deck with continuations joined and comments dropped, in lower case."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        if titled:
            handle.readline()
        for raw in handle:
            line = raw.split(";")[0].split(" $ ")[0].rstrip().lower()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation without a line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_deck(path):
    """Subcircuits by name and the top-level lines of a deck and the files that it includes.

    Only includes inside the deck's own folder are followed. The others are the kit's
    model files, whose subcircuits are the leaves here.
    """
    folder = os.path.dirname(os.path.abspath(path))
    circuits, top = {}, []

    def read(name, titled):
        current, control = None, False
        for line in logical_lines(name, titled):
            words = line.split()
            keyword = words[0]
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise NetlistError(f"{name}: unreadable include: {line}")
                target = words[1].strip("'\"")
                target = target if os.path.isabs(target) else os.path.join(os.path.dirname(name), target)
                if os.path.dirname(os.path.abspath(target)) == folder:
                    read(target, False)
            elif keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{name}: unreadable subcircuit: {line}")
                current = words[1]
                circuits[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{name}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                circuits[current]["body"].append(words)
            else:
                top.append(words)
        if current is not None:
            raise NetlistError(f"{name}: subcircuit {current} has no .ends")

    read(path, True)
    return circuits, top


def instance(words):
    """Instance name, its nets and cell, and its parameters."""
    positional = [w for w in words[1:] if "=" not in w]
    if not positional:
        raise NetlistError(f"instance {words[0]} has no cell")
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], positional[:-1], positional[-1], params


def leaves(circuits, top):
    """Every instance of a cell that the deck does not define, with its path from the top,
    the block that holds it and its nets as that block names them."""
    devices = []

    def walk(body, path, nets, block, block_path):
        for words in body:
            if words[0].startswith("r") and len(words) >= 4 and block is not None:
                # a plain resistor in a block, as extraction ties a floating node to ground
                local = [pin if pin == "0" else nets.get(pin, ".".join(path[len(block_path):] + (pin,)))
                         for pin in words[1:3]]
                devices.append({"path": path + (words[0],), "cell": "resistor", "kind": None,
                                "nets": local, "block": block, "params": {}})
                continue
            if not words[0].startswith("x"):
                continue
            name, pins, cell, params = instance(words)
            local = [pin if pin == "0" else nets.get(pin, ".".join(path[len(block_path):] + (pin,)))
                     for pin in pins]
            if cell in circuits:
                ports = circuits[cell]["ports"]
                if len(ports) != len(pins):
                    where = ".".join(path + (name,))
                    raise NetlistError(f"{where}: {len(pins)} nets for the {len(ports)} ports of {cell}")
                if cell in BLOCKS:
                    walk(circuits[cell]["body"], path + (name,), {port: port for port in ports},
                         cell, path + (name,))
                else:
                    walk(circuits[cell]["body"], path + (name,), dict(zip(ports, local)), block, block_path)
            else:
                devices.append({"path": path + (name,), "cell": cell, "kind": MOS_KINDS.get(cell),
                                "nets": local, "block": block, "params": params})

    walk(top, (), {}, None, ())
    return devices


def terminals(device):
    """Drain, gate, source and bulk of a MOS device."""
    if device["kind"] is None or len(device["nets"]) != 4:
        raise NetlistError(f"{'.'.join(device['path'])} is not a four-terminal MOS device")
    return dict(zip(("drain", "gate", "source", "bulk"), device["nets"]))


def device_name(device):
    """The name that ngspice gives a kit MOS device inside its subcircuit, for @name[ids]."""
    return "n." + ".".join(device["path"]) + ".n" + device["cell"]


def main(argv):
    if len(argv) != 3 or argv[0] != "probes":
        print("usage: netlist.py probes DECK BLOCK", file=sys.stderr)
        return 2
    try:
        devices = leaves(*read_deck(argv[1]))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    names = [device_name(device) for device in devices if device["block"] == argv[2] and device["kind"] == "nmos"]
    if not names:
        print(f"netlist: no nmos device in {argv[2]}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
