#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# json_to_spice.py   Yosys JSON netlist to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------
"""Write a synthesised Yosys JSON netlist as one SPICE subcircuit of kit cells.

Each instance's pins follow the cell's .subckt header in the kit's SPICE
library, with the supply pins tied to the power and ground ports. Aliased nets
are one JSON bit, so they come out as one SPICE net and need no 0 V source.
"""

import argparse
import json
import os
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class ConversionError(Exception):
    pass


def kit_path(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", *parts)


def read_pin_directions(path):
    """Map (cell, pin) to its Liberty direction.

    Yosys lists directions only for connected pins, so an unused output such
    as the LO pin of a tie cell needs the Liberty file to be told apart from an
    unconnected input.
    """
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    directions = {}
    cell = pin = None
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                match = cell_pattern.match(line)
                if match:
                    cell, pin = match.group(1), None
                    continue
                match = pin_pattern.match(line)
                if match:
                    pin = match.group(1)
                    continue
                match = direction_pattern.match(line)
                if match and cell and pin:
                    directions[(cell, pin)] = match.group(1)
    except OSError as error:
        raise ConversionError(f"cannot read Liberty file {path}: {error}")
    if not directions:
        raise ConversionError(f"no pin directions found in {path}")
    return directions


def read_cell_headers(path):
    """Map each subcircuit name in a SPICE library to its pin list."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read cell library {path}: {error}")

    headers = {}
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line.lower().startswith(".subckt"):
            continue

        # Headers may continue on '+' lines
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            line += " " + lines[index].lstrip()[1:]
            index += 1

        fields = [field for field in line.split()[1:] if "=" not in field]
        if fields:
            headers[fields[0]] = fields[1:]

    if not headers:
        raise ConversionError(f"no .subckt headers found in {path}")
    return headers


def read_module(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise ConversionError(f"{path} holds no Yosys modules")

    if top is None:
        tops = [name for name, module in modules.items()
                if not module.get("attributes", {}).get("blackbox")]
        if len(tops) != 1:
            raise ConversionError(f"{path} holds {len(tops)} modules; name the top with --top")
        top = tops[0]
    if top not in modules:
        raise ConversionError(f"module {top} is not in {path}")

    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise ConversionError(f"module {top} in {path} has no '{key}' section")
    return top, module


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


class NetNames:
    """One SPICE name for each JSON bit, ports first, then named wires."""

    def __init__(self, reserved):
        self.by_bit = {}
        self.used = set(name.lower() for name in reserved)

    def claim(self, bit, name):
        if bit in self.by_bit:
            return self.by_bit[bit]
        base = spice_name(name)
        candidate = base
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        self.by_bit[bit] = candidate
        return candidate


def bit_label(port, bits, position):
    return port if len(bits) == 1 else f"{port}_{position}"


def convert(module, top, headers, pin_directions, power, ground):
    problems = []
    names = NetNames([power, ground])

    # Ports
    port_names = []
    driven_outputs = {}
    for port, details in module["ports"].items():
        bits = details.get("bits", [])
        direction = details.get("direction")
        for position, bit in enumerate(bits):
            label = bit_label(port, bits, position)
            if isinstance(bit, str):
                problems.append(f"port {label} is tied to constant '{bit}'; "
                                "map constants to tie cells before conversion")
                continue
            if bit in names.by_bit:
                problems.append(f"port {label} is the same net as port {names.by_bit[bit]}; "
                                "two ports cannot be joined inside a subcircuit")
                continue
            port_names.append(names.claim(bit, label))
            if direction == "output":
                driven_outputs[bit] = label

    # Named wires, shortest visible name first
    netnames = sorted(module["netnames"].items(),
                      key=lambda item: (item[1].get("hide_name", 1), len(item[0]), item[0]))
    for net, details in netnames:
        if details.get("hide_name", 1):
            continue
        bits = details.get("bits", [])
        for position, bit in enumerate(bits):
            if not isinstance(bit, str):
                names.claim(bit, bit_label(net, bits, position))

    # Drivers and loads
    drivers = {}
    loads = {}
    input_bits = {bit for details in module["ports"].values()
                  if details.get("direction") in ("input", "inout")
                  for bit in details.get("bits", []) if not isinstance(bit, str)}
    for cell, details in module["cells"].items():
        directions = details.get("port_directions", {})
        cell_type = details.get("type", "")
        for pin, bits in details.get("connections", {}).items():
            direction = directions.get(pin) or pin_directions.get((cell_type, pin))
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if direction == "output":
                    drivers.setdefault(bit, []).append(f"{cell}.{pin}")
                else:
                    loads.setdefault(bit, []).append(f"{cell}.{pin}")

    for bit, label in driven_outputs.items():
        if bit not in drivers and bit not in input_bits:
            problems.append(f"output port {label} has no driver")
    for bit, cells in drivers.items():
        if bit in input_bits:
            problems.append(f"input port {names.by_bit[bit]} is also driven by {', '.join(cells)}")
        elif len(cells) > 1:
            problems.append(f"net {names.claim(bit, f'n{bit}')} has several drivers: {', '.join(cells)}")
    for bit, cells in loads.items():
        if bit not in drivers and bit not in input_bits:
            problems.append(f"net {names.claim(bit, f'n{bit}')} has loads but no driver: {', '.join(cells)}")

    # Instances
    instances = []
    instance_names = set()
    for cell, details in sorted(module["cells"].items()):
        cell_type = details.get("type", "")
        if cell_type not in headers:
            problems.append(f"cell {cell} has type {cell_type}, which the kit library does not define")
            continue

        connections = details.get("connections", {})
        directions = details.get("port_directions", {})
        header = headers[cell_type]
        for pin in connections:
            if pin not in header:
                problems.append(f"cell {cell} ({cell_type}) connects pin {pin}, "
                                "which the kit header does not have")

        # Yosys names such as $abc$123$auto$456 become the cell type and last number
        if cell.startswith("$"):
            short_type = cell_type.split("__")[-1]
            instance = f"x{spice_name(short_type)}_{spice_name(cell.split('$')[-1])}"
        else:
            instance = "x" + spice_name(cell)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())

        pins = []
        for pin in header:
            if pin in POWER_PINS:
                pins.append(power)
                continue
            if pin in GROUND_PINS:
                pins.append(ground)
                continue

            bits = connections.get(pin)
            direction = directions.get(pin) or pin_directions.get((cell_type, pin))
            if not bits:
                if direction == "output":
                    pins.append(names.claim(("open", instance, pin), f"{instance}_{pin}_open"))
                    continue
                problems.append(f"cell {cell} ({cell_type}) pin {pin} is unconnected")
                continue
            if len(bits) != 1:
                problems.append(f"cell {cell} ({cell_type}) pin {pin} has {len(bits)} bits")
                continue

            bit = bits[0]
            if isinstance(bit, str):
                problems.append(f"cell {cell} ({cell_type}) pin {pin} is driven by constant "
                                f"'{bit}'; map constants to tie cells before conversion")
                continue
            pins.append(names.claim(bit, f"n{bit}"))

        instances.append((instance, pins, cell_type))

    if problems:
        raise ConversionError("\n".join(problems))
    return port_names, instances


def write_subcircuit(path, top, power, ground, port_names, instances, source):
    lines = [
        f"* {top} gate-level netlist on sky130_fd_sc_hd",
        f"* Generated by json_to_spice.py from {os.path.basename(source)}",
        f".subckt {top} {power} {ground} {' '.join(port_names)}",
    ]
    for instance, pins, cell_type in instances:
        lines.append(f"{instance} {' '.join(pins)} {cell_type}")
    lines.append(f".ends {top}")

    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--cells", default=kit_path("spice", "sky130_fd_sc_hd.spice"),
                        help="kit cell SPICE library (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--liberty", default=kit_path("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="Liberty file for pin directions (default: the kit's typical one)")
    parser.add_argument("--power", default="vddd", help="net for VPWR and VPB")
    parser.add_argument("--ground", default="vss", help="net for VGND and VNB")
    arguments = parser.parse_args(argv)

    try:
        headers = read_cell_headers(arguments.cells)
        pin_directions = read_pin_directions(arguments.liberty)
        top, module = read_module(arguments.netlist, arguments.top)
        port_names, instances = convert(module, top, headers, pin_directions,
                                          arguments.power, arguments.ground)
        write_subcircuit(arguments.output, top, arguments.power, arguments.ground,
                         port_names, instances, arguments.netlist)
    except ConversionError as error:
        for line in str(error).splitlines():
            print(f"json_to_spice: error: {line}", file=sys.stderr)
        return 1

    print(f"json_to_spice: {arguments.output}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
