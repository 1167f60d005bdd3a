#!/usr/bin/env python3
import json
import math
import sys

import numpy as np


class BudgetError(Exception):
    pass


# INPUT
def read_input(path):
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error.msg} at line {error.lineno}")
    if not isinstance(tree, dict):
        raise BudgetError(f"{path} holds no object")
    return tree


def entry(tree, *keys):
    node = tree
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise BudgetError("no " + ".".join(keys[: depth + 1]))
        node = node[key]
    return node


def number(tree, *keys, positive=True):
    value = entry(tree, *keys)
    name = ".".join(keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name} is {value!r}, not a number")
    if positive and value <= 0:
        raise BudgetError(f"{name} is {value}, not positive")
    return float(value)


def numbers(value, name, count=None):
    if not isinstance(value, list) or not value:
        raise BudgetError(f"{name} is not a list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise BudgetError(f"{name} holds {item!r}, not a number")
    if count is not None and len(value) != count:
        raise BudgetError(f"{name} has {len(value)} values, not {count}")
    return np.array(value, dtype=float)


# A density table has rising frequencies and positive densities. A negative density is what the
# kit's fully-on 5 V NMOS gives in .noise, and must never be averaged away.
def density_table(node, name):
    if not isinstance(node, dict):
        raise BudgetError(f"{name} is not a table")
    frequency = numbers(node.get("frequency_hz"), f"{name}.frequency_hz")
    density = numbers(node.get("density"), f"{name}.density", len(frequency))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise BudgetError(f"{name}: density {density.min():.3g} is not positive")
    return frequency, density


# Log-log interpolation that never reaches outside the table.
def interpolate(table, frequency, name):
    table_frequency, density = table
    if len(table_frequency) == 1:
        if np.allclose(frequency, table_frequency[0], rtol=1e-9):
            return np.full_like(frequency, density[0])
        raise BudgetError(f"{name} holds one frequency only")
    low, high = table_frequency[0], table_frequency[-1]
    if np.min(frequency) < low * (1 - 1e-9) or np.max(frequency) > high * (1 + 1e-9):
        raise BudgetError(f"{name} covers {low:.3g} to {high:.3g} Hz, not {np.min(frequency):.3g} to {np.max(frequency):.3g} Hz")
    clipped = np.clip(frequency, low, high)
    return np.exp(np.interp(np.log(clipped), np.log(table_frequency), np.log(density)))


# INTEGRATION
# Exact for a power law between neighbouring points, so white and 1/f^2 densities integrate
# without error on any grid.
def integrate(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise BudgetError("integration needs two or more points of equal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BudgetError("integration frequencies must be positive and rising")
    if np.any(density < 0):
        raise BudgetError("integration density is negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# Single-sided phase density in rad^2/Hz to rms time jitter at the carrier.
def phase_to_jitter(frequency, density, carrier):
    return math.sqrt(integrate(frequency, density)) / (2 * math.pi * carrier)


# LOOP
# Share of a VCTRL change that reaches the varactors: the direct share at once, the rest through
# the slices' bias network, a first-order lag.
def slice_response(s, loop):
    return loop["lag_direct"] + (1 - loop["lag_direct"]) / (1 + s * loop["lag_time_s"])


def oscillator_gain(s, loop):
    return 2 * math.pi * loop["kvco_hz_v"] / s * slice_response(s, loop)


# VCTRL sees vctrl_cap_f at once and slice_cap_f more through the slices' bias network, behind
# the same lag as their tuning.
def filter_impedance(s, loop):
    branch = loop["r_ohm"] + 1 / (s * loop["c1_f"])
    shunt = 1 / (s * (loop["c2_f"] + loop["vctrl_cap_f"] + loop["slice_cap_f"] / (1 + s * loop["lag_time_s"])))
    return branch * shunt / (branch + shunt)


# Open-loop gain of the detector (I_cp/2pi), the filter, the oscillator with the slices' lag, the
# divider (1/N), the detector's sampling delay and the divider and pump delay.
def open_loop(s, loop):
    return (loop["pump_a"] / (2 * math.pi) * filter_impedance(s, loop) * oscillator_gain(s, loop)
            / loop["ratio"] * np.exp(-s * (loop["sampling_delay_s"] + loop["loop_delay_s"])))


# Low-pass from an input time error to the output time error, high-pass from the oscillator.
def closed_loop(gain):
    return gain / (1 + gain), 1 / (1 + gain)


def crossover(loop):
    frequency = np.logspace(3, 10, 20001)
    magnitude = np.abs(open_loop(2j * math.pi * frequency, loop))
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] == len(frequency) - 1:
        raise BudgetError("the open-loop gain has no crossover between 1 kHz and 10 GHz")
    k = above[-1]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    margin = 180 + math.degrees(np.angle(open_loop(2j * math.pi * crossing, loop)))
    return crossing, margin


def loop_parameters(tree):
    loop = {name: number(tree, "loop", name) for name in
            ("reference_hz", "ratio", "pump_a", "kvco_hz_v", "r_ohm", "c1_f", "c2_f", "vctrl_cap_f")}
    for name in ("sampling_delay_s", "loop_delay_s", "slice_cap_f", "lag_time_s"):
        loop[name] = number(tree, "loop", name, positive=False)
        if loop[name] < 0:
            raise BudgetError(f"loop.{name} is negative")
    loop["lag_direct"] = number(tree, "loop", "lag_direct")
    if loop["lag_direct"] > 1:
        raise BudgetError(f"loop.lag_direct is {loop['lag_direct']}, above 1")
    loop["carrier_hz"] = loop["reference_hz"] * loop["ratio"]
    return loop


# OSCILLATOR
# Periodic trapezoid weights of positions on the unit cycle, in any order.
def cycle_weights(positions):
    positions = np.mod(np.asarray(positions, dtype=float), 1.0)
    order = np.argsort(positions)
    ordered = positions[order]
    if len(ordered) < 4 or np.any(np.diff(ordered) <= 0):
        raise BudgetError("the cycle needs four or more distinct positions")
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    weights = np.empty_like(positions)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1))
    return weights


def cycle_mean(positions, values):
    return float(np.sum(cycle_weights(positions) * np.asarray(values, dtype=float)))


def cycle_interpolate(positions, values, at):
    positions = np.mod(np.asarray(positions, dtype=float), 1.0)
    order = np.argsort(positions)
    return np.interp(np.mod(at, 1.0), positions[order], np.asarray(values, dtype=float)[order], period=1.0)


def isf_rms(positions, sensitivity):
    return math.sqrt(cycle_mean(positions, np.square(sensitivity)))


# Phase diffusion of each tank source in rad^2/s is the cycle mean of the squared sensitivity
# (rad/C) times the source's differential current density (A^2/Hz) at each point of the cycle.
# The free-running phase density is then diffusion / (2 pi f)^2, single-sided, which holds in
# the 1/f^2 region only.
def oscillator_diffusion(tree):
    positions = numbers(entry(tree, "oscillator", "isf", "position"), "oscillator.isf.position")
    sensitivity = numbers(entry(tree, "oscillator", "isf", "rad_per_c"), "oscillator.isf.rad_per_c", len(positions))
    cycle_weights(positions)
    points = numbers(entry(tree, "oscillator", "tank", "position"), "oscillator.tank.position")
    if len(np.unique(np.mod(points, 1.0))) != len(points):
        raise BudgetError("oscillator.tank.position repeats a point of the cycle")
    sources = entry(tree, "oscillator", "tank", "sources")
    if not isinstance(sources, dict) or not sources:
        raise BudgetError("oscillator.tank.sources is empty")
    diffusion = {}
    for name, values in sources.items():
        density = numbers(values, f"oscillator.tank.sources.{name}", len(points))
        if np.any(density <= 0):
            raise BudgetError(f"oscillator.tank.sources.{name}: density {density.min():.3g} is not positive")
        at_kicks = cycle_interpolate(points, density, positions)
        diffusion[name] = cycle_mean(positions, np.square(sensitivity) * at_kicks)
    stationary = entry(tree, "oscillator", "stationary")
    if not isinstance(stationary, dict):
        raise BudgetError("oscillator.stationary is not an object")
    for name in stationary:
        density = number(tree, "oscillator", "stationary", name)
        diffusion[name] = cycle_mean(positions, np.square(sensitivity)) * density
    return diffusion


# SOURCES
# The pump reaches VCTRL only while UP and DN are both on, for a share duty of each reference
# cycle. Gating a stationary noise by that pulse train keeps duty^2 of it at the same frequency
# and folds duty - duty^2 of it down from the reference's harmonics, where the density is
# taken at f_ref. White noise gets duty times its density either way; noise that lives below
# f_ref gets duty^2, which the usual duty-weighted estimate overstates by 1/duty.
def gated(table, frequency, duty, reference, name):
    density = interpolate(table, frequency, name)
    folded = interpolate(table, np.array([reference]), name)[0]
    return duty ** 2 * density + (duty - duty ** 2) * folded


def pump_density(tree, frequency, name, weighting="gated"):
    node = entry(tree, "pump", name)
    duty = number(tree, "pump", name, "duty")
    if duty >= 1:
        raise BudgetError(f"pump.{name}.duty is {duty}, not below 1")
    reference = number(tree, "loop", "reference_hz")
    on = density_table(entry(node, "on"), f"pump.{name}.on")
    off = density_table(entry(node, "off"), f"pump.{name}.off")
    if weighting == "duty":
        return (duty * interpolate(on, frequency, f"pump.{name}.on")
                + (1 - duty) * interpolate(off, frequency, f"pump.{name}.off"))
    return (gated(on, frequency, duty, reference, f"pump.{name}.on")
            + gated(off, frequency, 1 - duty, reference, f"pump.{name}.off"))


# Output phase density (rad^2/Hz) of every source over the band, and the oscillator's own.
def contributions(tree, frequency):
    loop = loop_parameters(tree)
    s = 2j * math.pi * frequency
    gain = open_loop(s, loop)
    low_pass, high_pass = closed_loop(gain)
    through_slices = oscillator_gain(s, loop)
    # the slice bias noise enters behind the lag, so the direct gain bounds it
    direct = 2 * math.pi * loop["kvco_hz_v"] / s
    carrier = loop["carrier_hz"]
    result = {}
    bounds = {}

    # currents into VCTRL
    to_output = np.abs(filter_impedance(s, loop) * through_slices * high_pass) ** 2
    pump = entry(tree, "pump")
    if not isinstance(pump, dict) or not pump:
        raise BudgetError("pump is empty")
    for name in pump:
        result[name] = pump_density(tree, frequency, name) * to_output
        bounds[name] = pump_density(tree, frequency, name, "duty") * to_output
    currents = entry(tree, "vctrl_current")
    if not isinstance(currents, dict):
        raise BudgetError("vctrl_current is not an object")
    for name, node in currents.items():
        table = density_table(node, f"vctrl_current.{name}")
        result[name] = interpolate(table, frequency, f"vctrl_current.{name}") * to_output

    # voltages at the oscillator's control input
    voltages = entry(tree, "vctrl_voltage")
    if not isinstance(voltages, dict):
        raise BudgetError("vctrl_voltage is not an object")
    for name, node in voltages.items():
        table = density_table(node, f"vctrl_voltage.{name}")
        result[name] = interpolate(table, frequency, f"vctrl_voltage.{name}") * np.abs(direct * high_pass) ** 2

    # white edge jitter at the detector, seen up to half the reference
    edges = entry(tree, "edge_jitter_s")
    if not isinstance(edges, dict):
        raise BudgetError("edge_jitter_s is not an object")
    if frequency[-1] > loop["reference_hz"] / 2:
        raise BudgetError("the band reaches beyond half the reference")
    for name in edges:
        sigma = number(tree, "edge_jitter_s", name)
        time_density = 2 * sigma ** 2 / loop["reference_hz"]
        result[name] = time_density * (2 * math.pi * carrier) ** 2 * np.abs(low_pass) ** 2

    diffusion = oscillator_diffusion(tree)
    for name, value in diffusion.items():
        result[name] = value / (2 * math.pi * frequency) ** 2 * np.abs(high_pass) ** 2
    return loop, result, bounds, diffusion


def budget(tree, points_per_decade=50):
    low = number(tree, "band_hz", "low")
    high = number(tree, "band_hz", "high")
    if high <= low:
        raise BudgetError("band_hz.high is not above band_hz.low")
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    frequency = np.logspace(math.log10(low), math.log10(high), count)
    loop, result, bounds, diffusion = contributions(tree, frequency)
    carrier = loop["carrier_hz"]
    jitter = {name: phase_to_jitter(frequency, density, carrier) for name, density in result.items()}
    duty_weighted = {name: phase_to_jitter(frequency, density, carrier) for name, density in bounds.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return {"loop": loop, "frequency": frequency, "output": result, "diffusion": diffusion, "jitter": jitter,
            "duty_weighted": duty_weighted, "total": total}


# Crossover and phase margin of each loop in a list of cases, each {"name": ..., "loop": {...}}.
def margins(tree):
    cases = entry(tree, "cases")
    if not isinstance(cases, list) or not cases:
        raise BudgetError("cases is not a list of loops")
    result = []
    for index, case in enumerate(cases):
        if not isinstance(case, dict):
            raise BudgetError(f"case {index} is not an object")
        name = case.get("name")
        if not isinstance(name, str) or not name or any(c.isspace() for c in name):
            raise BudgetError(f"case {index} has no name")
        try:
            loop = loop_parameters(case)
        except BudgetError as error:
            raise BudgetError(f"case {name}: {error}")
        result.append((name, *crossover(loop)))
    return result


def free_density(diffusion, frequency):
    return sum(diffusion.values()) / (2 * math.pi * np.asarray(frequency)) ** 2


def worst(totals):
    if not totals:
        raise BudgetError("no corner to compare")
    name = max(totals, key=lambda corner: totals[corner])
    return name, totals[name]


# OUTPUT
def decibels(density):
    return 10 * np.log10(np.maximum(np.asarray(density) / 2, 1e-300))


def write_table(path, result):
    names = list(result["output"])
    frequency = result["frequency"]
    free_total = free_density(result["diffusion"], frequency)
    total = sum(result["output"].values())
    with open(path, "w") as handle:
        handle.write("# single-sideband phase noise in dBc/Hz (estimate), free oscillator and each source at the output\n")
        handle.write("frequency_hz free_oscillator " + " ".join(names) + " total\n")
        for k, f in enumerate(frequency):
            row = [decibels(free_total[k])] + [decibels(result["output"][name][k]) for name in names] + [decibels(total[k])]
            handle.write(f"{f:.6e} " + " ".join(f"{value:.2f}" for value in row) + "\n")


def main(arguments):
    table = None
    paths = []
    it = iter(arguments)
    if arguments[:1] == ["--margins"]:
        if len(arguments) != 2:
            raise BudgetError("usage: jitter_budget.py --margins CASES.json")
        for name, crossing, margin in margins(read_input(arguments[1])):
            print(f"{name}.crossover_mhz = {crossing / 1e6:.4f}")
            print(f"{name}.phase_margin_deg = {margin:.2f}")
        return
    for argument in it:
        if argument == "--table":
            table = next(it, None)
            if table is None:
                raise BudgetError("--table needs a file name")
        else:
            paths.append(argument)
    if not paths:
        raise BudgetError("usage: jitter_budget.py [--table FILE] INPUT.json ... | --margins CASES.json")
    if table is not None and len(paths) > 1:
        raise BudgetError("--table takes one input")
    totals = {}
    for path in paths:
        tree = read_input(path)
        corner = entry(tree, "corner")
        if not isinstance(corner, str) or not corner:
            raise BudgetError(f"{path}: corner is not a name")
        result = budget(tree)
        prefix = "" if len(paths) == 1 else f"{corner}."
        crossing, margin = crossover(result["loop"])
        print(f"{prefix}loop_crossover_mhz = {crossing / 1e6:.3f}")
        print(f"{prefix}loop_phase_margin_deg = {margin:.1f}")
        print(f"{prefix}free_oscillator_dbc_hz_1mhz = {decibels(free_density(result['diffusion'], 1e6)):.1f}")
        for name, value in result["jitter"].items():
            print(f"{prefix}jitter_estimate_{name}_ps = {value * 1e12:.4f}")
        print(f"{prefix}jitter_estimate_ps = {result['total'] * 1e12:.4f}")
        # the plain duty-weighted pump figure, printed beside the total and never part of it
        for name, value in result["duty_weighted"].items():
            print(f"{prefix}jitter_duty_weighted_{name}_ps = {value * 1e12:.4f}")
        totals[corner] = result["total"]
        if table is not None:
            write_table(table, result)
    if len(paths) > 1:
        corner, value = worst(totals)
        print(f"jitter_estimate_worst_corner = {corner}")
        print(f"jitter_estimate_worst_ps = {value * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BudgetError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        sys.exit(1)
