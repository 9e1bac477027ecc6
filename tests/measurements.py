#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measurements.py   Known-answer tests of the benches' measurements
# ---------------------------------------------------------------------------
# Each case in tests/cases/*.case.sp names a bench, sets the parameters of the
# behavioural stand-ins and lists the figures that the bench must print. The
# bench deck is run as written, with the macro's blocks swapped for the
# stand-ins.

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "ideal_macro.sp"
TIMEOUT_S = 900

REAL_INCLUDE = re.compile(r"^\.include\s+(blocks/|build/|loads/|\$PDK_ROOT/)",
                          re.IGNORECASE)
LOADS_INSTANCE = re.compile(r"^x\S*\s.*\s\w+_loads\s*$", re.IGNORECASE)
PINS_INCLUDE = re.compile(r"^\.include\s+benches/macro_pins\.sp\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXPECT_VALUE = re.compile(r"^\*\s*expect:\s*(\w+)\s*=\s*(\S+)\s*\+-\s*(\S+)\s*$")
EXPECT_ABSENT = re.compile(r"^\*\s*expect:\s*no\s+(\w+)\s*$")
BENCH = re.compile(r"^\*\s*bench:\s*(\w+)\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
CASE_INCLUDE = re.compile(r"^\.include\s+(tests/cases/\S+)\s*$", re.IGNORECASE)


class CaseError(Exception):
    pass


def read_case(path):
    bench = None
    values = []
    absent = []
    for line in path.read_text().splitlines():
        if match := BENCH.match(line):
            bench = match.group(1)
        elif match := EXPECT_VALUE.match(line):
            values.append((match.group(1), float(match.group(2)), float(match.group(3))))
        elif match := EXPECT_ABSENT.match(line):
            absent.append(match.group(1))
        elif line.lower().startswith("* expect:"):
            raise CaseError(f"unreadable expectation: {line}")
    if bench is None:
        raise CaseError("no '* bench:' line")
    if not values and not absent:
        raise CaseError("no expectation")
    return bench, values, absent


def stand_in_text(case):
    """The stand-ins, less every subcircuit that the case defines itself or
    includes from tests/cases.

    ngspice keeps the first of two definitions, so a case that brings its own
    stand-in for a block (with device-level inner nodes, say) must replace the
    shared one rather than follow it.
    """
    lines = case.read_text().splitlines()
    for line in list(lines):
        if match := CASE_INCLUDE.match(line.strip()):
            included = ROOT / match.group(1)
            if not included.is_file():
                raise CaseError(f"no file {match.group(1)}")
            lines += included.read_text().splitlines()
    own = {m.group(1).lower() for line in lines if (m := SUBCKT.match(line.strip()))}
    kept = []
    skipping = False
    for line in STAND_IN.read_text().splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1).lower() in own:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line.strip()):
            skipping = False
    if skipping:
        raise CaseError(f"unterminated subcircuit in {STAND_IN.name}")
    return "\n".join(kept) + "\n"


def stand_in_lines(case, work):
    stand_in = Path(work) / STAND_IN.name
    stand_in.write_text(stand_in_text(case))
    return [f".include {stand_in}", f".include {case}"]


def without_loads(lines):
    """Drop the schematic wire-load instances, which reach inner nets of the real blocks."""
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1].append(line)
        else:
            logical.append([line])
    kept = []
    for group in logical:
        if not LOADS_INSTANCE.match(" ".join(part.lstrip("+") for part in group)):
            kept += group
    return kept


def build_deck(bench, case, work):
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise CaseError(f"no bench deck {deck.relative_to(ROOT)}")
    lines = without_loads(deck.read_text().splitlines())
    out = [lines[0], ".param vdd = 1.8"]
    swapped = False
    for line in lines[1:]:
        if PINS_INCLUDE.match(line):
            pins = (ROOT / "benches" / "macro_pins.sp").read_text().splitlines()
            kept = [p for p in pins if not REAL_INCLUDE.match(p)]
            out += kept + stand_in_lines(case, work)
            swapped = True
        elif REAL_INCLUDE.match(line):
            continue
        else:
            out.append(line)
    if not swapped:
        title_end = 2
        out[title_end:title_end] = stand_in_lines(case, work)
    return "\n".join(out) + "\n"


def run_case(case):
    bench, values, absent = read_case(case)
    with tempfile.TemporaryDirectory(prefix="crila_measure_") as work:
        deck = Path(work) / "deck.sp"
        deck.write_text(build_deck(bench, case, work))
        # The deck runs in the scratch folder, so files that a bench writes
        # (plot data) stay out of the project; paths relative to the project
        # reach it through links.
        for folder in ("benches", "blocks", "loads", "tests"):
            (Path(work) / folder).symlink_to(ROOT / folder)
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            return [f"timed out after {TIMEOUT_S} s"]
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    problems = []
    for name, expected, tolerance in values:
        if name not in figures:
            problems.append(f"{name} not printed (ngspice exit {result.returncode})")
        elif not abs(figures[name] - expected) <= tolerance:
            problems.append(f"{name} = {figures[name]:.6g}, expected {expected:.6g} +- {tolerance:.3g}")
    for name in absent:
        if name in figures and math.isfinite(figures[name]):
            problems.append(f"{name} = {figures[name]:.6g} printed where no figure may be")
    return problems


def main(argv):
    cases = sorted(CASES.glob("*.case.sp"))
    if len(argv) > 1:
        cases = [c for c in cases if any(word in c.name for word in argv[1:])]
    if not cases:
        print("error: no test cases found", file=sys.stderr)
        return 1
    passed = failed = 0
    for case in cases:
        try:
            problems = run_case(case)
        except CaseError as error:
            problems = [str(error)]
        if problems:
            failed += 1
            print(f"FAIL {case.name}: " + "; ".join(problems))
        else:
            passed += 1
            print(f"pass {case.name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
