#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_figures.py   Known-answer tests of the model bench's arithmetic
# ---------------------------------------------------------------------------
# The core case has 25 kOhm of transresistance per code, a mixer efficiency
# of 0.98, a 4 mV offset, a 50 ns lag and 20 kOhm at each input. The front
# case has a gm of 500 uS lagging by 10 mrad, 10 MOhm at each output and
# 1 MOhm at each pin. The model case puts the sensor output 2 % above the
# macro's and the interferer output 5 % above the ideal.

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model_figures.py"
OMEGA = 2 * math.pi * 1e3

spec = importlib.util.spec_from_file_location("model_figures", SCRIPT)
model_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_figures)

failures = []


def check(label, value, expected, tolerance):
    if not abs(value - expected) <= tolerance:
        failures.append(f"{label}: {value!r}, expected {expected} +- {tolerance}")


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


def printed(stdout, separator):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(separator, 1)
        values[name.strip().removeprefix(".param ").strip()] = float(value)
    return values


def case(name):
    return CASES / name


# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------

code, stdout = run("parameters", case("model_core.log"), case("model_front.log"), "--vdd", 1.8)
check("parameters exit", code, 0, 0)
values = printed(stdout, " ") if code == 0 else {}
if values:
    for n in range(8):
        check(f"transresistance{n}", values[f"transresistance{n}_ohm"], 25e3 * n, 0.01)
    check("mixer efficiency", values["mixer_efficiency"], 0.98, 1e-6)
    check("offset", values["offset_v"], 4e-3, 1e-9)
    check("gm", values["gm_siemens"], 500e-6, 1e-10)
    check("rb", values["rb_ohm"], 1e6, 1.0)
    check("gm output", values["gm_output_ohm"], 10e6, 1.0)
    check("core input", values["core_input_ohm"], 20e3, 1e-6)
    check("quadrature lag", values["quadrature_lag_s"], 50e-9 + 0.01 / OMEGA, 1e-10)
    check("tia tau", values["tia_tau_s"], 0.4e-6, 1e-12)
    check("supply pd", values["supply_pd_a"], 32e-9, 1e-12)
    check("supply wake", values["supply_wake_a"], 190e-6, 1e-12)
    check("supply active", values["supply_active_a"], 195e-6, 1e-12)

# an inverting transconductor keeps its sign and its lag
code, stdout = run("parameters", case("model_core.log"), case("model_front_inverted.log"),
                   "--vdd", 1.8)
check("inverted exit", code, 0, 0)
if code == 0:
    inverted = printed(stdout, " ")
    check("inverted gm", inverted["gm_siemens"], -500e-6, 1e-10)
    check("inverted lag", inverted["quadrature_lag_s"], 50e-9 + 0.01 / OMEGA, 1e-10)

code, stdout = run("levels", case("model_core.log"))
check("levels exit", code, 0, 0)
if code == 0:
    levels = printed(stdout, "=")
    check("level p", levels["level_p"], 0.91, 1e-12)
    check("level n", levels["level_n"], 0.89, 1e-12)
    check("ota level", levels["ota_level"], 0.75, 1e-12)

# ---------------------------------------------------------------------------
# Block decks on behavioural stand-ins
# ---------------------------------------------------------------------------
# model_stand_ins.sp has the parameters of the known-answer logs above,
# except a gm lag of atan(w x 1 us) / w, no core lag and a core supply of
# 95 uA waking and 100 uA awake, the bench's 5 uA OTA reference included.

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def run_deck(folder, deck, environment):
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / deck)], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        failures.append(f"{deck} on stand-ins: exit {result.returncode}")
    return result.stdout + result.stderr


with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(case("model_header.sp")),
                       SIGNOFF_NETLIST=str(case("model_stand_ins.sp")))
    (folder / "core.log").write_text(run_deck(folder, "model_core.sp", environment))
    code, stdout = run("levels", folder / "core.log")
    check("stand-in levels exit", code, 0, 0)
    (folder / "core_levels.sp").write_text(stdout)
    (folder / "front.log").write_text(run_deck(folder, "model_front.sp", environment))
    code, stdout = run("parameters", folder / "core.log", folder / "front.log", "--vdd", 1.8)
    check("stand-in parameters exit", code, 0, 0)
    if code == 0:
        decks = printed(stdout, " ")
        for n in range(8):
            check(f"stand-in transresistance{n}", decks[f"transresistance{n}_ohm"], 25e3 * n, 1.0)
        check("stand-in mixer efficiency", decks["mixer_efficiency"], 1.0, 1e-3)
        check("stand-in offset", decks["offset_v"], 4e-3, 1e-6)
        check("stand-in gm", decks["gm_siemens"], 500e-6, 0.1e-6)
        check("stand-in rb", decks["rb_ohm"], 1e6, 1e3)
        check("stand-in gm output", decks["gm_output_ohm"], 10e6, 0.1e6)
        check("stand-in core input", decks["core_input_ohm"], 20e3, 20.0)
        check("stand-in lag", decks["quadrature_lag_s"], math.atan(OMEGA * 1e-6) / OMEGA, 30e-9)
        check("stand-in tia tau", decks["tia_tau_s"], 0.4e-6, 0.03e-6)
        check("stand-in vcm", decks["vcm"], 0.9, 1e-6)
        check("stand-in supply pd", decks["supply_pd_a"], 12e-9, 0.1e-9)
        check("stand-in supply wake", decks["supply_wake_a"], 115e-6, 0.1e-6)
        check("stand-in supply active", decks["supply_active_a"], 120e-6, 0.1e-6)

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

code, stdout = run("figures", case("model_parameters.txt"), case("model_macro.log"),
                   case("model_model.log"))
check("figures exit", code, 0, 0)
if code == 0:
    figures = printed(stdout, "=")
    check("agreement", figures["agreement_pct"], 2.0, 1e-6)
    check("interferer", figures["interferer_error_pct"], 5.0, 1e-6)
    check("rs error", figures["rs_error_pct"], 0.0, 1e-4)
    check("gm figure", figures["gm_us"], 500.0, 1e-6)
    check("transresistance figure", figures["transresistance7_kohm"], 175.0, 1e-6)

# a macro whose outputs are swapped reads about 200 %
code, stdout = run("figures", case("model_parameters.txt"), case("model_macro_swapped.log"),
                   case("model_model.log"))
check("swapped exit", code, 0, 0)
if code == 0:
    check("swapped agreement", printed(stdout, "=")["agreement_pct"], 202.0, 1e-6)

code, stdout = run("figures", case("model_parameters.txt"), case("model_macro.log"),
                   case("model_model_rs20k.log"))
check("rs 20k exit", code, 0, 0)
if code == 0:
    figures = printed(stdout, "=")
    check("rs 20k recovered", figures["rs_recovered_kohm"], 20.0, 1e-4)
    check("rs 20k error", figures["rs_error_pct"], (20.0 / 15.557 - 1) * 100, 1e-3)

# pin loading: Thevenin of the divider into two 1 MOhm pins through 100 nF
thevenin = 7.5e-3 * 15.557e3 / 66.557e3
source_ohm = 15.557e3 * 51e3 / 66.557e3
loaded = thevenin * 2e6 / math.hypot(source_ohm + 2e6, 2 / (OMEGA * 100e-9))
check("loaded pin peak", model_figures.pin_peak_for(15.557e3), loaded, 1e-12)
check("recovered rs", model_figures.recovered_rs(loaded), 15.557e3, 1e-3)

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

for label, arguments in [
    ("empty value", ("parameters", case("model_core_garbled.log"), case("model_front.log"),
                     "--vdd", 1.8)),
    ("missing figure", ("parameters", case("model_core.log"), case("model_front_missing.log"),
                        "--vdd", 1.8)),
    ("printed twice", ("parameters", case("model_core_duplicate.log"), case("model_front.log"),
                       "--vdd", 1.8)),
    ("not finite", ("parameters", case("model_core.log"), case("model_front_nan.log"),
                    "--vdd", 1.8)),
    ("missing file", ("parameters", case("model_core.log"), case("model_front_absent.log"),
                      "--vdd", 1.8)),
    ("short parameter file", ("figures", case("model_parameters_short.txt"),
                              case("model_macro.log"), case("model_model.log"))),
    ("macro log as model log", ("figures", case("model_parameters.txt"),
                                case("model_macro.log"), case("model_macro.log"))),
]:
    code, stdout = run(*arguments)
    if code == 0 or stdout.strip():
        failures.append(f"{label}: exit {code}, printed '{stdout.strip()[:60]}'")

if failures:
    print("model_figures: FAIL")
    for failure in failures:
        print("  " + failure)
    sys.exit(1)
print("model_figures: all cases pass")
