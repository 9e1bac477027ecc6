#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_figures.py   Model parameters from block runs, and model figures
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

FREQUENCY = 1e3
OMEGA = 2 * math.pi * FREQUENCY
DEMODULATION = 2 / math.pi
NOMINAL_GAIN = 87.5

# sensor bench of the function bench
EXCITATION_PP = 15e-3
DIVIDER_OHM = 51e3
RS_OHM = 15.557e3
COUPLING_F = 100e-9
NOMINAL_RB_OHM = 1e6

# interferer test
SIGNAL_PEAK = 25e-6

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class FigureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading printed figures
# ---------------------------------------------------------------------------

def read_figures(text, names):
    """Each name must be printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FigureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name} is not a number: '{value}'") from None
        if not math.isfinite(number):
            raise FigureError(f"{name} is not finite: '{value}'")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing: " + ", ".join(missing))
    return found


def phasor(in_phase, quadrature):
    """Phasor from averages of x sin(wt) and x cos(wt) over whole periods."""
    return complex(in_phase, quadrature)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

CORE_NAMES = (
    ["core_pd_current", "core_wake_current", "core_active_current", "core_ipeak"]
    + [f"static_{sign}_code{code}" for code in range(8) for sign in ("plus", "minus")]
    + ["input_diff_plus", "input_diff_minus", "input_level_p", "input_level_n",
       "ota_bias_level", "tia_tau_us", "running_offset", "running_in_phase",
       "running_antiphase", "running_phase90", "running_phase270"]
)

FRONT_NAMES = [
    "front_pd_current", "front_active_current", "front_ota_current", "front_vcm",
    "front_vcm_in", "front_pin_sin", "front_pin_cos", "front_out_sin", "front_out_cos",
    "front_current_sin", "front_current_cos", "front_hold_step", "front_out_apart",
    "front_out_together",
]


def core_levels(core):
    """Levels at which the front run holds the core's inputs and bias node."""
    return {
        "level_p": core["input_level_p"],
        "level_n": core["input_level_n"],
        "ota_level": core["ota_bias_level"],
    }


def parameters(core, front, vdd):
    ipeak = core["core_ipeak"]
    if ipeak <= 0:
        raise FigureError("core_ipeak must be positive")

    transresistance = [
        (core[f"static_plus_code{code}"] - core[f"static_minus_code{code}"]) / (2 * ipeak)
        for code in range(8)
    ]
    if transresistance[7] == 0:
        raise FigureError("no code 7 transresistance")

    # running reference at code 7
    demodulated = (core["running_in_phase"] - core["running_antiphase"]) / 2
    quadrature = (core["running_phase90"] - core["running_phase270"]) / 2
    if demodulated == 0:
        raise FigureError("no demodulated core output")
    mixer_efficiency = demodulated / (DEMODULATION * ipeak) / transresistance[7]
    core_lag = math.atan(quadrature / demodulated) / OMEGA

    # transconductor: signed gm and the lag of its current
    pin = phasor(front["front_pin_sin"], front["front_pin_cos"])
    out = phasor(front["front_out_sin"], front["front_out_cos"])
    current = phasor(front["front_current_sin"], front["front_current_cos"])
    if abs(pin) == 0 or abs(current) == 0:
        raise FigureError("no pin signal")
    admittance = out / pin
    sign = 1.0 if admittance.real >= 0 else -1.0
    gm = sign * abs(admittance)
    gm_lag = -cmath.phase(sign * admittance) / OMEGA
    rb = (pin / current).real
    if rb <= 0:
        raise FigureError("input resistance is not positive")

    # Each transconductor output is a Norton source into the core's input
    # resistance. The held outputs step 2 hold_step apart, then together.
    hold_step = front["front_hold_step"]
    step_current = front["front_out_apart"] - front["front_out_together"]
    if hold_step <= 0 or step_current == 0:
        raise FigureError("no output resistance step")
    gm_output = -2 * hold_step / step_current
    core_input = (core["input_diff_plus"] - core["input_diff_minus"]) / (4 * ipeak)
    if gm_output <= 0 or core_input <= 0:
        raise FigureError("output or input resistance is not positive")

    tia_tau = core["tia_tau_us"] * 1e-6
    if tia_tau <= 0:
        raise FigureError("TIA time constant is not positive")

    values = {
        "vdd": vdd,
        "vcm": front["front_vcm"],
        "vcm_in": front["front_vcm_in"],
        "rb_ohm": rb,
        "gm_siemens": gm,
        "quadrature_lag_s": core_lag + gm_lag,
        "gm_output_ohm": gm_output,
        "core_input_ohm": core_input,
    }
    for code in range(8):
        values[f"transresistance{code}_ohm"] = transresistance[code]
    values.update({
        "mixer_efficiency": mixer_efficiency,
        "offset_v": core["running_offset"],
        "tia_tau_s": tia_tau,
        "supply_pd_a": front["front_pd_current"] + core["core_pd_current"],
        "supply_wake_a": front["front_active_current"] + core["core_wake_current"],
        "supply_active_a": front["front_active_current"] + core["core_active_current"],
    })
    return values


PARAMETER_NAMES = (
    ["vdd", "vcm", "vcm_in", "rb_ohm", "gm_siemens", "quadrature_lag_s", "gm_output_ohm",
     "core_input_ohm"]
    + [f"transresistance{code}_ohm" for code in range(8)]
    + ["mixer_efficiency", "offset_v", "tia_tau_s", "supply_pd_a", "supply_wake_a",
       "supply_active_a"]
)


def read_parameters(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise FigureError(f"unreadable parameter line: '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FigureError(f"unreadable parameter line: '{line}'") from None
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise FigureError("missing parameters: " + ", ".join(missing))
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

MACRO_NAMES = ["macro_in", "macro_anti", "macro_pin_peak"]

MODEL_NAMES = [
    "model_sensor_in", "model_sensor_anti", "model_shorted_in", "model_shorted_anti",
    "model_interferer_in", "model_interferer_anti", "model_pin_peak", "model_ready_s",
    "model_supply_pd", "model_supply_active",
]


def pin_peak_for(rs, rb=NOMINAL_RB_OHM):
    """Differential pin peak of the sensor bench for a sensor resistance rs.

    The divider's Thevenin source drives the two coupling capacitors in
    series with the two input resistors, so the loading of the pins is
    included."""
    source = EXCITATION_PP / 2 * rs / (rs + DIVIDER_OHM)
    source_ohm = rs * DIVIDER_OHM / (rs + DIVIDER_OHM)
    load = 2 * rb + 2 / (1j * OMEGA * COUPLING_F)
    return abs(source * 2 * rb / (source_ohm + load))


def recovered_rs(pin_peak):
    """Rs whose sensor bench gives pin_peak, by bisection (monotonic in rs)."""
    low, high = 1.0, 10e6
    if not pin_peak_for(low) < pin_peak < pin_peak_for(high):
        raise FigureError(f"pin peak {pin_peak} outside the sensor bench's range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if pin_peak_for(middle) < pin_peak:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(macro, model, values):
    transistor = (macro["macro_in"] - macro["macro_anti"]) / 2
    modelled = (model["model_sensor_in"] - model["model_sensor_anti"]) / 2
    if transistor == 0:
        raise FigureError("no demodulated output from the transistors")

    # Rs through the lock-in relation with the nominal gain, pin loading
    # of the nominal 1 MOhm a side corrected
    pin_peak = modelled / (NOMINAL_GAIN * DEMODULATION)
    rs = recovered_rs(pin_peak)

    recovered = model["model_interferer_in"] - model["model_shorted_in"]
    ideal = NOMINAL_GAIN * DEMODULATION * SIGNAL_PEAK

    return {
        "agreement_pct": abs(modelled - transistor) / abs(transistor) * 100,
        "interferer_error_pct": abs(recovered / ideal - 1) * 100,
        "rs_error_pct": abs(rs / RS_OHM - 1) * 100,
        "transistor_demodulated_mv": transistor * 1e3,
        "model_demodulated_mv": modelled * 1e3,
        "transistor_pin_mvpp": 2e3 * macro["macro_pin_peak"],
        "model_pin_mvpp": 2e3 * model["model_pin_peak"],
        "rs_recovered_kohm": rs * 1e-3,
        "gm_us": values["gm_siemens"] * 1e6,
        "rb_mohm": values["rb_ohm"] * 1e-6,
        "gm_output_mohm": values["gm_output_ohm"] * 1e-6,
        "core_input_kohm": values["core_input_ohm"] * 1e-3,
        "transresistance1_kohm": values["transresistance1_ohm"] * 1e-3,
        "transresistance7_kohm": values["transresistance7_ohm"] * 1e-3,
        "mute_ohm": values["transresistance0_ohm"],
        "mixer_efficiency": values["mixer_efficiency"],
        "quadrature_lag_ns": values["quadrature_lag_s"] * 1e9,
        "offset_mv": values["offset_v"] * 1e3,
        "tia_tau_us": values["tia_tau_s"] * 1e6,
        "pd_ua": model["model_supply_pd"] * 1e6,
        "wake_ua": values["supply_wake_a"] * 1e6,
        "active_ua": model["model_supply_active"] * 1e6,
        "model_ready_us": model["model_ready_s"] * 1e6,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    levels = commands.add_parser("levels", help="core run log to the front run's levels")
    levels.add_argument("core_log", type=Path)
    params = commands.add_parser("parameters", help="block run logs to the parameter file")
    params.add_argument("core_log", type=Path)
    params.add_argument("front_log", type=Path)
    params.add_argument("--vdd", type=float, required=True)
    final = commands.add_parser("figures", help="macro and model logs to the bench's figures")
    final.add_argument("parameter_file", type=Path)
    final.add_argument("macro_log", type=Path)
    final.add_argument("model_log", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "levels":
            core = read_figures(arguments.core_log.read_text(), CORE_NAMES)
            for name, value in core_levels(core).items():
                print(f".param {name} = {value:.9g}")
        elif arguments.command == "parameters":
            core = read_figures(arguments.core_log.read_text(), CORE_NAMES)
            front = read_figures(arguments.front_log.read_text(), FRONT_NAMES)
            for name, value in parameters(core, front, arguments.vdd).items():
                print(f"{name} {value:.12g}")
        else:
            values = read_parameters(arguments.parameter_file.read_text())
            macro = read_figures(arguments.macro_log.read_text(), MACRO_NAMES)
            model = read_figures(arguments.model_log.read_text(), MODEL_NAMES)
            for name, value in figures(macro, model, values).items():
                print(f"{name} = {value:.6g}")
    except (OSError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
