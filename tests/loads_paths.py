#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loads_paths.py   Every schematic wire load lands on a real net
# ---------------------------------------------------------------------------
# ngspice turns a flattened name that matches no net into a new floating
# node with a warning, so a misspelt load would simply vanish from the run.

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
PARAM = re.compile(r"^\w+=")


CONFIG = ROOT / "signoff" / "crila.toml"
DRAWN = ("crila_mixer", "crila_divider", "crila_ota", "crila_core", "crila_bias",
         "crila_transconductor")


class LoadsError(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance(line):
    """Name, nets and subcircuit of an x line."""
    words = [w for w in line.split() if not PARAM.match(w)]
    if len(words) < 3:
        raise LoadsError(f"unreadable instance: {line}")
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def read_subckts(files):
    subckts = {}
    for path in files:
        current = None
        for line in logical_lines(path):
            if match := SUBCKT.match(line):
                ports = [w.lower() for w in match.group(2).split() if not PARAM.match(w)]
                current = {"ports": ports, "nets": set(ports), "children": {}}
                subckts[match.group(1).lower()] = current
            elif ENDS.match(line):
                current = None
            elif current is not None and not line.startswith("."):
                words = [w.lower() for w in line.split() if not PARAM.match(w)]
                if line[0] in "xX":
                    name, nets, child = instance(line)
                    current["children"][name] = (child, nets)
                    current["nets"].update(nets)
                else:
                    current["nets"].update(words[1:3])
    return subckts


def deck_lines(path, seen=None):
    """Top-level lines of a deck and of the bench files that it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    lines, depth = [], 0
    for line in logical_lines(path):
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
        elif depth == 0:
            if (match := INCLUDE.match(line)) and match.group(1).startswith("benches/"):
                lines += deck_lines(ROOT / match.group(1), seen)
            else:
                lines.append(line)
    return lines


def resolve(net, top, subckts):
    parts = net.split(".")
    where = top
    for part in parts[:-1]:
        if part not in where:
            raise LoadsError(f"{net}: no instance {part}")
        child = where[part][0]
        if child not in subckts:
            raise LoadsError(f"{net}: subcircuit {child} not found")
        where = subckts[child]["children"]
        inner = subckts[child]
    leaf = parts[-1]
    if leaf not in inner["nets"]:
        raise LoadsError(f"{net}: no net {leaf} in {child}")
    if leaf in inner["ports"]:
        raise LoadsError(f"{net}: {leaf} is a port of {child}; name the net outside it")


def extracted_cells():
    """Cells whose layout the benches simulate; the extraction brings the wiring."""
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def deck_extracted(default):
    """Extracted cells of each deck that a drawn block's own configuration runs.

    Such a configuration gives its layout to the whole library, so its decks
    simulate every listed cell from the extraction. A deck that the macro's
    configuration runs keeps the macro's set.
    """
    by_deck = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml") or path == CONFIG:
            continue
        config = tomllib.loads(path.read_text())
        library = config.get("library", {})
        cells = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        if library.get("layout"):
            cells |= set(library.get("cells", []))
        for bench in config.get("bench", []):
            if "deck" in bench:
                by_deck[(ROOT / bench["deck"]).resolve()] = cells
    for bench in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if "deck" in bench:
            by_deck[(ROOT / bench["deck"]).resolve()] = default
    return by_deck


def drawn_paths(top, subckts, extracted, prefix=""):
    for name, (child, _) in top.items():
        path = prefix + name
        if child in extracted:
            continue
        if child in DRAWN:
            yield path, child
        if child in subckts:
            yield from drawn_paths(subckts[child]["children"], subckts, extracted, path + ".")


def check_deck(deck, subckts, extracted):
    lines = deck_lines(deck)
    top = {}
    loads = []
    for line in lines:
        if line[0] in "xX":
            name, nets, child = instance(line)
            if child.endswith("_loads"):
                loads.append((name, nets, child))
            else:
                top[name] = (child, nets)
    for path, child in drawn_paths(top, subckts, extracted):
        if not any(kind == child + "_loads" and any(n.startswith(path + ".") for n in nets)
                   for _, nets, kind in loads):
            raise LoadsError(f"{path} ({child}) is simulated without its wire loads")
    for name, nets, child in loads:
        if child not in subckts:
            raise LoadsError(f"{name}: subcircuit {child} not found")
        reached = {top[net.split(".")[0]][0] for net in nets if "." in net and net.split(".")[0] in top}
        if reached & extracted:
            raise LoadsError(f"{name}: loads on the extraction of {', '.join(sorted(reached & extracted))}, "
                             "which brings its own wiring")
        if len(nets) != len(subckts[child]["ports"]):
            raise LoadsError(f"{name}: {len(nets)} nets for {len(subckts[child]['ports'])} ports of {child}")
        for net in nets:
            if "." in net:
                resolve(net, top, subckts)
    return len(loads)


def main(argv):
    files = sorted((ROOT / "blocks").glob("*.sp")) + sorted((ROOT / "loads").glob("*.sp"))
    subckts = read_subckts(files)
    extracted = extracted_cells()
    own = deck_extracted(extracted)
    failed = 0
    # include fragments open with their banner and are checked through the decks
    decks = [d for d in sorted((ROOT / "benches").glob("*.sp")) if not d.read_text().startswith("*")]
    for deck in decks:
        try:
            count = check_deck(deck, subckts, own.get(deck.resolve(), extracted))
            if count:
                print(f"pass {deck.name}: {count} loads instances")
        except LoadsError as error:
            failed += 1
            print(f"FAIL {deck.name}: {error}")
    # each case holds one slip that must be found
    for case in sorted((ROOT / "tests" / "cases").glob("loads_*.sp")):
        try:
            check_deck(case, subckts, extracted)
            failed += 1
            print(f"FAIL {case.name}: slip not found")
        except LoadsError as error:
            print(f"pass {case.name}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
