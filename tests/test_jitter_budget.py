import json
import math
import os
import subprocess
import sys
import tempfile
import traceback

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "model"))
import jitter_budget as jb

tests = []


def test(function):
    tests.append(function)
    return function


def close(value, expected, relative):
    assert abs(value - expected) <= relative * abs(expected), f"{value!r} against {expected!r}"


def fails(function, text):
    try:
        function()
    except jb.BudgetError as error:
        assert text in str(error), f"'{error}' does not say '{text}'"
        return
    raise AssertionError(f"no error; expected one saying '{text}'")


def white(level, low=1e3, high=1e9):
    return {"frequency_hz": [low, high], "density": [level, level]}


# A case with round numbers: 300 uA, 217 MHz/V, 6.5 kOhm, 34 pF, 0.25 pF drawn, 1.0 pF on VCTRL at
# once and 0.3 pF more behind the slices' lag (0.86 of the tuning direct, 18 ns), N = 16 at
# 250 MHz, half a reference period of sampling delay and 0.5 ns of divider and pump delay.
def case():
    return {
        "corner": "tt",
        "band_hz": {"low": 1e4, "high": 1e8},
        "loop": {"reference_hz": 250e6, "ratio": 16, "pump_a": 300e-6, "kvco_hz_v": 217e6,
                 "r_ohm": 6.5e3, "c1_f": 34e-12, "c2_f": 0.25e-12, "vctrl_cap_f": 1.0e-12,
                 "slice_cap_f": 0.3e-12, "lag_direct": 0.86, "lag_time_s": 18e-9,
                 "sampling_delay_s": 2e-9, "loop_delay_s": 0.5e-9},
        "pump": {"pump": {"duty": 0.05, "on": white(1e-22), "off": white(1e-26)}},
        "vctrl_current": {"filter": white(1e-24)},
        "vctrl_voltage": {"varactor_bias": white(1e-16)},
        "edge_jitter_s": {"refbuf": 100e-15},
        "oscillator": {
            "isf": {"position": [k / 32 for k in range(32)],
                    "rad_per_c": [1e12 * math.sin(2 * math.pi * k / 32) for k in range(32)]},
            "tank": {"position": [k / 8 for k in range(8)], "sources": {"core": [1e-22] * 8}},
            "stationary": {"coil": 5e-23},
        },
    }


# INTEGRATION

@test
def white_phase_noise_over_the_band():
    # -120 dBc/Hz from 10 kHz to 100 MHz at 4 GHz gives sqrt(2e-12 * (1e8 - 1e4)) / (2 pi 4 GHz)
    frequency = np.logspace(4, 8, 9)
    density = np.full(9, 2e-12)
    expected = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 4e9)
    close(jb.phase_to_jitter(frequency, density, 4e9), expected, 1e-12)
    close(expected * 1e12, 0.5626, 1e-3)


@test
def falling_phase_noise_integrates_exactly_on_a_coarse_grid():
    frequency = np.array([1e4, 1e6, 1e8])
    density = 1e-2 / frequency ** 2
    close(jb.integrate(frequency, density), 1e-2 * (1 / 1e4 - 1 / 1e8), 1e-12)
    density = 1e-9 / frequency
    close(jb.integrate(frequency, density), 1e-9 * math.log(1e4), 1e-12)


@test
def integration_refuses_falling_frequencies_and_negative_density():
    fails(lambda: jb.integrate([1e6, 1e4], [1, 1]), "rising")
    fails(lambda: jb.integrate([1e4, 1e6], [1, -1]), "negative")


# LOOP

@test
def first_order_loop_at_its_corner():
    corner = 4e6
    s = 2j * math.pi * np.array([corner, corner / 10])
    low_pass, high_pass = jb.closed_loop(2 * math.pi * corner / s)
    close(abs(low_pass[0]) ** 2, 0.5, 1e-12)
    close(abs(high_pass[0]) ** 2, 0.5, 1e-12)
    close(abs(high_pass[1]) ** 2, 1 / 101, 1e-12)
    # the high-pass leads by 45 degrees at the corner, the low-pass lags by 45
    close(math.degrees(np.angle(high_pass[0])), 45, 1e-9)
    close(math.degrees(np.angle(low_pass[0])), -45, 1e-9)


@test
def pump_and_capacitor_alone_cross_where_expected():
    loop = jb.loop_parameters(case())
    loop.update(r_ohm=1e-3, c2_f=1e-30, vctrl_cap_f=1e-30, slice_cap_f=0.0, lag_direct=1.0,
                sampling_delay_s=0.0, loop_delay_s=0.0)
    # G = I K / (N C1 s^2), unity at w = sqrt(I K / (N C1))
    expected = math.sqrt(300e-6 * 217e6 / (16 * 34e-12)) / (2 * math.pi)
    crossing, margin = jb.crossover(loop)
    close(crossing, expected, 1e-4)
    assert abs(margin) < 0.5


@test
def the_case_loop_has_a_sensible_bandwidth_and_margin():
    crossing, margin = jb.crossover(jb.loop_parameters(case()))
    assert 2e6 < crossing < 6e6, crossing
    assert 40 < margin < 75, margin


@test
def sampling_delay_and_the_divider_and_pump_delay_cost_their_phase():
    for name, delay in (("sampling_delay_s", 2e-9), ("loop_delay_s", 0.5e-9)):
        loop = jb.loop_parameters(case())
        crossing, margin = jb.crossover(loop)
        loop[name] = 0.0
        _, undelayed = jb.crossover(loop)
        close(undelayed - margin, 360 * crossing * delay, 0.05)


# At w = 1 / lag a share d direct and 1 - d behind the lag gives d + (1 - d)(1 - j) / 2, so 0.9 - 0.1j
# for d = 0.8; a swapped share gives 0.6 - 0.4j, a lead 0.9 + 0.1j and a lag twice as long 0.84 - 0.08j.
@test
def the_slices_lag_the_tuning_by_their_share_and_time_constant():
    loop = jb.loop_parameters(case())
    loop.update(lag_direct=0.8, lag_time_s=20e-9)
    s = 1j / 20e-9
    response = complex(jb.slice_response(s, loop))
    close(response.real, 0.9, 1e-12)
    close(response.imag, -0.1, 1e-12)
    ratio = complex(jb.oscillator_gain(s, loop) / (2 * math.pi * loop["kvco_hz_v"] / s))
    close(ratio.real, 0.9, 1e-12)
    close(ratio.imag, -0.1, 1e-12)


@test
def the_slices_load_vctrl_through_their_lag():
    loop = jb.loop_parameters(case())
    loop.update(lag_time_s=20e-9, r_ohm=1e-3, c1_f=1e-30)
    # with C1 gone the filter is the shunt alone, c2 + vctrl_cap + slice / (1 + s lag): at w = 1 / lag
    # the slices give (1 - j) / 2 of theirs, a lead (1 + j) / 2, a lag twice as long (1 - 2j) / 5
    for w, expected in ((1 / 20e-9, complex(0.25e-12 + 1.0e-12 + 0.15e-12, -0.15e-12)),
                        (1e3, complex(1.55e-12, 0)), (1e12, complex(1.25e-12, 0))):
        s = 1j * w
        capacitance = complex(1 / (s * jb.filter_impedance(s, loop)))
        assert abs(capacitance - expected) <= 1e-4 * abs(expected), (w, capacitance, expected)


@test
def the_slices_cost_phase_margin_and_a_faster_bias_network_returns_it():
    loop = jb.loop_parameters(case())
    crossing, margin = jb.crossover(loop)
    static = dict(loop, lag_direct=1.0, slice_cap_f=0.0, vctrl_cap_f=1.3e-12)
    _, static_margin = jb.crossover(static)
    faster = dict(loop, lag_time_s=5e-9)
    _, faster_margin = jb.crossover(faster)
    assert 1.0 < static_margin - margin < 6.0, (static_margin, margin)
    assert margin < faster_margin < static_margin, (margin, faster_margin, static_margin)


@test
def a_negative_lag_or_delay_fails():
    for name in ("lag_time_s", "loop_delay_s", "slice_cap_f"):
        tree = case()
        tree["loop"][name] = -1e-9
        fails(lambda: jb.loop_parameters(tree), f"loop.{name} is negative")
    tree = case()
    tree["loop"]["lag_direct"] = 1.2
    fails(lambda: jb.loop_parameters(tree), "above 1")
    tree = case()
    del tree["loop"]["lag_time_s"]
    fails(lambda: jb.loop_parameters(tree), "no loop.lag_time_s")


@test
def margins_of_every_case_come_out_in_order_and_a_garbled_case_fails():
    low = {"name": "low", "loop": dict(case()["loop"], pump_a=200e-6)}
    high = {"name": "high", "loop": dict(case()["loop"], pump_a=400e-6)}
    for cases in ([low, high], [high, low]):
        result = {name: (crossing, margin) for name, crossing, margin in jb.margins({"cases": cases})}
        assert [name for name, *_ in jb.margins({"cases": cases})] == [case["name"] for case in cases]
        assert result["low"][0] < result["high"][0]
        close(result["high"][0], jb.crossover(jb.loop_parameters(high))[0], 1e-12)
    broken = {"name": "broken", "loop": dict(case()["loop"], kvco_hz_v="217M")}
    fails(lambda: jb.margins({"cases": [low, broken]}), "case broken: loop.kvco_hz_v")
    fails(lambda: jb.margins({"cases": []}), "not a list")
    fails(lambda: jb.margins({"cases": [{"loop": case()["loop"]}]}), "no name")


@test
def pump_noise_at_vctrl_equals_input_referred_pump_noise():
    # i at VCTRL reaches the output as N (2 pi / I_cp) i through the low-pass
    loop = jb.loop_parameters(case())
    frequency = np.array([1e4, 1e6, 1e7])
    s = 2j * math.pi * frequency
    gain = jb.open_loop(s, loop)
    low_pass, high_pass = jb.closed_loop(gain)
    direct = np.abs(jb.filter_impedance(s, loop) * jb.oscillator_gain(s, loop) * high_pass)
    referred = np.abs(16 * 2 * math.pi / 300e-6 * low_pass)
    for a, b in zip(direct, referred):
        close(a, b, 1e-9)


# OSCILLATOR

@test
def isf_of_a_sine_has_its_known_rms_in_any_order():
    positions = [k / 40 for k in range(40)]
    values = [3.0 * math.sin(2 * math.pi * x + 0.3) for x in positions]
    close(jb.isf_rms(positions, values), 3.0 / math.sqrt(2), 1e-12)
    order = np.random.default_rng(7).permutation(40)
    close(jb.isf_rms([positions[k] for k in order], [values[k] for k in order]), 3.0 / math.sqrt(2), 1e-12)


@test
def white_tank_noise_gives_the_known_phase_noise():
    # h = 1e12 sin and S = 1e-22 + 5e-23 give L(1 MHz) = h^2/2 S / (2 (2 pi 1 MHz)^2)
    tree = case()
    diffusion = jb.oscillator_diffusion(tree)
    close(diffusion["core"], 0.5e24 * 1e-22, 1e-9)
    close(diffusion["coil"], 0.5e24 * 5e-23, 1e-9)
    expected = 10 * math.log10(0.5e24 * 1.5e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    close(float(jb.decibels(jb.free_density(diffusion, 1e6))), expected, 1e-9)


@test
def noise_where_the_sensitivity_peaks_counts_three_times_noise_at_its_zeros():
    tree = case()
    points = [k / 32 for k in range(32)]
    tree["oscillator"]["tank"]["position"] = points
    tree["oscillator"]["stationary"] = {}
    peaks = [1e-22 * (1 - math.cos(4 * math.pi * x)) + 1e-40 for x in points]
    zeros = [1e-22 * (1 + math.cos(4 * math.pi * x)) + 1e-40 for x in points]
    results = []
    for first, second in ((peaks, zeros), (zeros, peaks)):
        tree["oscillator"]["tank"]["sources"] = {"a": first, "b": second}
        results.append(jb.oscillator_diffusion(tree))
    close(results[0]["a"] / results[0]["b"], 3.0, 1e-9)
    close(results[1]["b"] / results[1]["a"], 3.0, 1e-9)


@test
def positions_out_of_order_give_the_same_mean():
    positions = [0.9, 0.1, 0.5, 0.3, 0.7]
    values = [x * x for x in positions]
    forward = jb.cycle_mean(positions, values)
    backward = jb.cycle_mean(positions[::-1], values[::-1])
    close(forward, backward, 1e-12)
    close(jb.cycle_mean(positions, [2.0] * 5), 2.0, 1e-12)


# SOURCES

@test
def pump_density_is_weighted_by_its_on_time():
    tree = case()
    density = jb.pump_density(tree, np.array([1e5]), "pump")
    close(float(density[0]), 0.05 * 1e-22 + 0.95 * 1e-26, 1e-9)


@test
def slow_pump_noise_is_gated_by_duty_squared_and_white_noise_by_duty():
    tree = case()
    tree["pump"]["pump"]["on"] = {"frequency_hz": [1e3, 1e7, 2.5e8, 1e9], "density": [1e-20, 1e-20, 1e-30, 1e-30]}
    tree["pump"]["pump"]["off"] = white(1e-40)
    at = np.array([1e5])
    close(float(jb.pump_density(tree, at, "pump")[0]), 0.05 ** 2 * 1e-20, 1e-6)
    close(float(jb.pump_density(tree, at, "pump", "duty")[0]), 0.05 * 1e-20, 1e-6)
    tree["pump"]["pump"]["on"] = white(1e-20)
    close(float(jb.pump_density(tree, at, "pump")[0]), 0.05 * 1e-20, 1e-9)


@test
def a_pump_table_short_of_the_reference_fails():
    tree = case()
    tree["pump"]["pump"]["on"] = white(1e-22, high=1e8)
    fails(lambda: jb.budget(tree), "covers")


@test
def edge_jitter_through_a_wide_loop_comes_back_whole_below_half_the_reference():
    # white edge jitter fills 0 to f_ref/2 with 2 sigma^2 / f_ref
    sigma = 100e-15
    reference = 250e6
    close(2 * sigma ** 2 / reference * reference / 2, sigma ** 2, 1e-12)
    tree = case()
    tree["oscillator"]["stationary"] = {}
    result = jb.budget(tree)
    # in band the loop passes the edge jitter, so 10 kHz to 100 MHz holds at most all of it
    assert 0.05 * sigma < result["jitter"]["refbuf"] < sigma, result["jitter"]["refbuf"]


@test
def each_source_and_the_total_come_out_in_a_plausible_range():
    result = jb.budget(case())
    assert set(result["jitter"]) == {"pump", "filter", "varactor_bias", "refbuf", "core", "coil"}
    for name, value in result["jitter"].items():
        assert 0 < value < 10e-12, (name, value)
    close(result["total"], math.sqrt(sum(v * v for v in result["jitter"].values())), 1e-12)


@test
def doubling_a_density_raises_its_jitter_by_root_two():
    tree = case()
    before = jb.budget(tree)["jitter"]["filter"]
    tree["vctrl_current"]["filter"] = white(2e-24)
    close(jb.budget(tree)["jitter"]["filter"], before * math.sqrt(2), 1e-9)


@test
def worst_corner_is_picked_in_either_order():
    assert jb.worst({"ss": 1.1e-12, "ff": 0.9e-12}) == ("ss", 1.1e-12)
    assert jb.worst({"ff": 0.9e-12, "ss": 1.1e-12}) == ("ss", 1.1e-12)
    fails(lambda: jb.worst({}), "no corner")


# MISSING OR GARBLED INPUT

@test
def a_missing_entry_fails():
    tree = case()
    del tree["loop"]["kvco_hz_v"]
    fails(lambda: jb.budget(tree), "no loop.kvco_hz_v")
    tree = case()
    del tree["oscillator"]["isf"]
    fails(lambda: jb.budget(tree), "no oscillator.isf")


@test
def a_garbled_number_fails():
    tree = case()
    tree["loop"]["pump_a"] = "300u"
    fails(lambda: jb.budget(tree), "not a number")
    tree = case()
    tree["oscillator"]["isf"]["rad_per_c"][3] = None
    fails(lambda: jb.budget(tree), "not a number")


@test
def a_table_short_of_the_band_fails():
    tree = case()
    tree["vctrl_current"]["filter"] = white(1e-24, low=1e5)
    fails(lambda: jb.budget(tree), "covers")


@test
def a_negative_or_zero_density_fails():
    tree = case()
    tree["pump"]["pump"]["on"] = {"frequency_hz": [1e3, 1e9], "density": [1e-22, -1e-23]}
    fails(lambda: jb.budget(tree), "not positive")
    tree = case()
    tree["oscillator"]["tank"]["sources"]["core"][2] = 0.0
    fails(lambda: jb.budget(tree), "not positive")


@test
def lists_of_unequal_length_fail():
    tree = case()
    tree["oscillator"]["isf"]["rad_per_c"].pop()
    fails(lambda: jb.budget(tree), "not 32")


@test
def too_few_kicks_fail():
    tree = case()
    tree["oscillator"]["isf"] = {"position": [0.1, 0.6], "rad_per_c": [1e12, -1e12]}
    fails(lambda: jb.budget(tree), "four or more")


@test
def a_garbled_file_fails_from_the_command_line():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "input.json")
        with open(path, "w") as handle:
            handle.write('{"corner": "tt", "loop": ')
        run = subprocess.run([sys.executable, os.path.join(os.path.dirname(here), "model", "jitter_budget.py"), path],
                             capture_output=True, text=True)
        assert run.returncode == 1 and "not JSON" in run.stderr and run.stdout == "", run
        run = subprocess.run([sys.executable, os.path.join(os.path.dirname(here), "model", "jitter_budget.py"),
                              os.path.join(folder, "none.json")], capture_output=True, text=True)
        assert run.returncode == 1 and "cannot read" in run.stderr, run


@test
def the_command_prints_the_margin_of_each_case():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cases.json")
        with open(path, "w") as handle:
            json.dump({"cases": [{"name": "tt_250", "loop": case()["loop"]}]}, handle)
        script = os.path.join(os.path.dirname(here), "model", "jitter_budget.py")
        run = subprocess.run([sys.executable, script, "--margins", path], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        lines = dict(line.split(" = ") for line in run.stdout.splitlines())
        crossing, margin = jb.crossover(jb.loop_parameters(case()))
        close(float(lines["tt_250.crossover_mhz"]), crossing / 1e6, 1e-4)
        close(float(lines["tt_250.phase_margin_deg"]), margin, 1e-3)
        with open(path, "w") as handle:
            json.dump({"cases": [{"name": "tt_250", "loop": dict(case()["loop"], lag_direct=None)}]}, handle)
        run = subprocess.run([sys.executable, script, "--margins", path], capture_output=True, text=True)
        assert run.returncode == 1 and "lag_direct" in run.stderr and run.stdout == "", run


@test
def the_command_prints_every_source_and_writes_the_table():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "input.json")
        table = os.path.join(folder, "phase_noise.txt")
        with open(path, "w") as handle:
            json.dump(case(), handle)
        run = subprocess.run([sys.executable, os.path.join(os.path.dirname(here), "model", "jitter_budget.py"),
                              "--table", table, path], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        lines = dict(line.split(" = ") for line in run.stdout.splitlines())
        for name in ("pump", "filter", "varactor_bias", "refbuf", "core", "coil"):
            assert f"jitter_estimate_{name}_ps" in lines
        total = float(lines["jitter_estimate_ps"])
        assert total > 0
        rows = [line.split() for line in open(table) if not line.startswith("#")][1:]
        assert len(rows) == 201 and all(len(row) == 9 for row in rows)


passed = 0
failed = 0
for function in tests:
    try:
        function()
        passed += 1
    except Exception:
        failed += 1
        print(f"FAILED {function.__name__}")
        traceback.print_exc()
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed or not passed else 0)
