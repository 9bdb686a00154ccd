import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from tuprise import model_bench, raw

CASES = Path(__file__).parent / "cases"


def plot(columns, name="Transient Analysis"):
    names = list(columns)
    return raw.Plot("* synthetic case", name, names, np.column_stack([np.asarray(columns[key]) for key in names]))


def test_failed_run_is_found_in_the_log():
    errors = model_bench.log_errors((CASES / "model_failed.log").read_text())
    assert any("Timestep too small" in line for line in errors)
    assert any("aborted" in line for line in errors)
    assert any("no such vector" in line for line in errors)


def test_clean_log_with_expected_warnings():
    assert model_bench.log_errors((CASES / "model_clean.log").read_text()) == []


def test_supply_from_the_header():
    assert model_bench.header_supply((CASES / "model_header.spice").read_text()) == pytest.approx(3.6)
    assert model_bench.header_supply("* tt\n.temp 27\n.param vddio=3.0\n") is None


def test_corner_refuses_a_supply_that_the_header_contradicts(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "fast_cold", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3",
               "SIGNOFF_HEADER": str(CASES / "model_header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(model_bench.BenchError, match="3.6"):
        model_bench.Corner(environ)
    assert model_bench.Corner(environ | {"SIGNOFF_VDD": "3.6"}).declares_supply
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_NETLIST"):
        model_bench.Corner({key: value for key, value in environ.items() if key != "SIGNOFF_NETLIST"})


def test_deck_puts_header_and_netlist_before_the_circuit():
    template = CASES / "model_template.sp"
    lines = model_bench.deck_text(template, "/run/header.spice", "/run/cells.spice", 3.3).split("\n")
    assert lines[:4] == ["* Tuprise model bench test deck", ".include /run/header.spice", ".include /run/cells.spice",
                         ".param vdd=3.3"]
    assert lines[4] == f".include {(template.parent.parent / 'circuit' / 'modulator.sp').resolve()}"
    assert lines[5] == f".include {(template.parent / 'board.sp').resolve()}"
    assert lines[6] == ".include /absolute/settled.sp"
    assert ".param vdd" not in model_bench.deck_text(template, "/h", "/n")


def values():
    return {name: 1.0 + index for index, (name, _, _) in enumerate(model_bench.PARAMETERS)} | {"ota_unity": 1.885e8}


def test_parameter_file():
    text = model_bench.parameter_text(values(), "slow_hot", "85")
    lines = text.strip().split("\n")
    assert lines[0].startswith("# ") and "slow_hot" in lines[0]
    found = dict(line.split() for line in lines[1:])
    assert list(found) == [name for name, _, _ in model_bench.PARAMETERS]
    assert float(found["ota_unity"]) == 1.885e8
    assert float(found["supply"]) == 1.0


def test_parameter_file_refuses_a_missing_or_bad_value():
    missing = values()
    del missing["clamp_drop"]
    with pytest.raises(model_bench.BenchError, match="clamp_drop"):
        model_bench.parameter_text(missing, "tt")
    with pytest.raises(model_bench.BenchError, match="pair_ratio"):
        model_bench.parameter_text(values() | {"pair_ratio": math.nan}, "tt")


def test_two_tone_envelope():
    time = np.array([0, 0.25e-6, 0.5e-6, 1e-6, 1.5e-6])
    expected = [2.2, 0.6 + 1.6 * math.cos(math.pi / 4), 0.6, 2.2, 0.6]
    assert model_bench.two_tone(time) == pytest.approx(expected, abs=1e-12)
    assert model_bench.two_tone(np.linspace(0, 3e-6, 3001)).min() >= 0.6 - 1e-12


def test_model_output_is_read_by_column():
    run = model_bench.read_model_output(CASES / "model_output.csv")
    assert list(run) == model_bench.MODEL_COLUMNS
    assert run["time"][-1] == pytest.approx(1.5e-10)
    assert run["control"][2] == pytest.approx(0.271)


def test_model_output_with_other_columns_or_backward_time_fails(tmp_path):
    text = (CASES / "model_output.csv").read_text()
    (tmp_path / "columns.csv").write_text(text.replace("control", "vc"))
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.read_model_output(tmp_path / "columns.csv")
    lines = text.strip().split("\n")
    (tmp_path / "backward.csv").write_text("\n".join(lines[:2] + lines[3:4] + lines[2:3]) + "\n")
    with pytest.raises(model_bench.BenchError, match="time"):
        model_bench.read_model_output(tmp_path / "backward.csv")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model_output(tmp_path / "missing.csv")


def test_model_rise_and_two_tone_error():
    # A first-order rise of 15 ns after the edge, with a triangle ripple that a period's average removes.
    tau, at, high = 15e-9, model_bench.STEP_AT, model_bench.STEP_HIGH
    time = np.arange(0, model_bench.STEP_STOP + 1e-12, 0.05e-9)

    def settled(t):
        return np.where(t < at, 0.6, high - 1.6 * np.exp(-np.maximum(t - at, 0) / tau))

    phase = (time / model_bench.PERIOD) % 1.0
    output = settled(time) + 0.01 * (np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5)
    found = model_bench.rise(time, output, at, model_bench.STEP_STOP, high)

    def averaged(t):
        return quad(lambda u: float(settled(np.array(u))), t - model_bench.PERIOD, t, points=[at])[0] / model_bench.PERIOD

    first = brentq(lambda t: averaged(t) - 0.76, at, at + 100e-9)
    last = brentq(lambda t: averaged(t) - 2.04, first, at + 200e-9)
    assert found == pytest.approx(last - first, abs=0.05e-9)

    time = np.arange(0, 3e-6 + 1e-12, 0.1e-9)
    run = {"time": time, "output": model_bench.two_tone(time) + 0.03 * np.sin(2 * np.pi * 50e6 * time)}
    assert model_bench.two_tone_rms(run) == pytest.approx(0.03 / math.sqrt(2), rel=1e-3)
    with pytest.raises(model_bench.BenchError, match="window"):
        model_bench.two_tone_rms({"time": time[time < 2e-6], "output": run["output"][time < 2e-6]})


def test_envelope_check():
    time = np.linspace(0, 0.6e-6, 1201)
    model_bench.check_envelope({"time": time, "envelope": model_bench.step_envelope(time)},
                               model_bench.step_envelope, "step")
    with pytest.raises(model_bench.BenchError, match="departs"):
        model_bench.check_envelope({"time": time, "envelope": model_bench.step_envelope(time - 10e-9)},
                                   model_bench.step_envelope, "step")


# The comparator deck's stimulus: the typical ramp from 0 to 0.7333 V with clock edges every 20 ns, VC at 0.30 V
# and FF stepping through five levels, then VC at two levels with FF at 0.56 V, each set 1.5 ns before its edge.
COMPARATOR_LEVELS = [(0.30, 0.58), (0.30, 0.30), (0.30, 0.44), (0.30, 0.58), (0.30, 0.72), (0.30, 0.86), (0.17, 0.56),
                     (0.44, 0.56)]


def comparator_stimulus(time):
    top = 0.7333 * 18.63 / 18.06
    points = [(0, 0), (1.69e-9, 0)]
    for edge in np.arange(1, 9) * 20e-9:
        points += [(edge + 0.32e-9, top), (edge + 0.62e-9, 0), (edge + 1.69e-9, 0)]
    ramp = np.interp(time, *zip(*points))
    index = np.clip(np.floor((time + 1.5e-9) / 20e-9).astype(int), 0, len(COMPARATOR_LEVELS) - 1)
    control = np.array([COMPARATOR_LEVELS[i][0] for i in index])
    feedforward = np.array([COMPARATOR_LEVELS[i][1] for i in index])
    return ramp, control, feedforward


def comparator_pwm(time, ramp, control, feedforward, derivative, known):
    """PWM from the model's comparator, stepped by Euler at 1 ps, with its edges delayed by direction."""
    step = 1e-12
    fine = np.arange(time[0], time[-1], step)
    drive = (np.clip(np.interp(fine, time, control - ramp), -known["preamp_limit"], known["preamp_limit"])
             + known["pair_ratio"] * (np.interp(fine, time, feedforward) - derivative) - known["comparator_offset"])
    preamp, high, edges = drive[0], drive[0] > 0, []
    for moment, value in zip(fine, drive):
        preamp += (value - preamp) * step / known["preamp_time"]
        if (preamp < -known["comparator_hysteresis"] / 2) if high else (preamp > known["comparator_hysteresis"] / 2):
            high = not high
            edges.append(moment + known["trigger_delay_rise" if high else "trigger_delay_fall"])
    count = np.searchsorted(np.array(edges), time, side="right")
    return np.where((count % 2 == 1) != (drive[0] > 0), 3.3, 0.0)


KNOWN_COMPARATOR = {"pair_ratio": 0.55, "comparator_offset": -0.018, "comparator_hysteresis": 0.013,
                    "preamp_time": 0.9e-9, "preamp_limit": 0.6, "trigger_delay_rise": 0.6e-9,
                    "trigger_delay_fall": 1.5e-9}


def comparator_decks(known):
    time = np.arange(0, 160e-9 + 1e-13, 5e-12)
    ramp, control, feedforward = comparator_stimulus(time)
    reference = 0.5707
    pwm = comparator_pwm(time, ramp, control, feedforward, reference, known)
    dynamic = plot({"time": time, "v(ramp)": ramp, "v(pwm)": pwm, "v(vc)": control, "v(ff)": feedforward,
                    "v(fd)": reference + 0 * time, "v(vdda)": 3.3 + 0 * time})
    # The slow sweep's trips, each reached a lag of the preamp's time constant and the trigger's delay later.
    slow = np.arange(0, 2020e-9 + 1e-12, 0.5e-9)
    sweep = np.interp(slow, [0, 20e-9, 1020e-9, 2020e-9], [0.24, 0.24, 0.34, 0.24])
    middle = 0.3 - known["pair_ratio"] * (0.56 - reference) + known["comparator_offset"]
    up = np.interp(middle + known["comparator_hysteresis"] / 2, sweep[slow <= 1020e-9], slow[slow <= 1020e-9])
    down = np.interp(middle - known["comparator_hysteresis"] / 2, sweep[slow >= 1020e-9][::-1],
                     slow[slow >= 1020e-9][::-1])
    on = (slow >= up + known["preamp_time"] + known["trigger_delay_rise"]) & (
        slow < down + known["preamp_time"] + known["trigger_delay_fall"])
    static = plot({"time": slow, "v(pwm)": np.where(on, 3.3, 0.0), "v(vc)": sweep, "v(ff)": 0.56 + 0 * slow,
                   "v(fd)": reference + 0 * slow, "v(vdda)": 3.3 + 0 * slow})
    return dynamic, static


def test_comparator_parameters_from_both_decks():
    dynamic, static = comparator_decks(KNOWN_COMPARATOR)
    found, printed = model_bench.comparator(dynamic, static, {"periods": 7, "ratio_periods": 5},
                                            {"ramp_level": 0.3})
    assert found["pair_ratio"] == pytest.approx(0.55, rel=5e-3)
    assert found["derivative_reference"] == pytest.approx(0.5707)
    assert found["comparator_offset"] == pytest.approx(-0.018, abs=0.3e-3)
    assert found["comparator_hysteresis"] == pytest.approx(0.013, abs=0.5e-3)
    assert found["preamp_time"] == pytest.approx(0.9e-9, rel=0.1)
    assert found["preamp_limit"] == pytest.approx(0.6, rel=0.15)
    assert found["trigger_delay_rise"] == pytest.approx(0.6e-9, abs=0.05e-9)
    assert found["trigger_delay_fall"] == pytest.approx(1.5e-9, abs=0.05e-9)
    assert printed["comparator_fit"] < 0.02e-9
    # The ramp's crossing of the threshold is 0.9 ns of lag, 1.5 ns of trigger and half the hysteresis at the ramp's
    # 41 mV/ns before PWM falls.
    assert printed["comparator_delay"] == pytest.approx(0.9e-9 + 1.5e-9 + 0.0065 / 0.0406e9, abs=0.05e-9)
    # After the reset, PWM rises a mean 1.40 ns after the ramp falls through the threshold, read from the stimulus
    # and the edges alone.
    time = dynamic.time
    threshold = 0.55 * (dynamic["v(ff)"].real - 0.5707) + dynamic["v(vc)"].real + 0.018
    rises = [moment for moment, direction in model_bench.crossings(time, dynamic["v(pwm)"].real, 1.65)
             if direction == "rise" and moment > 20e-9]
    falls = [moment for moment, direction in model_bench.crossings(time, dynamic["v(ramp)"].real - threshold, 0)
             if direction == "fall" and moment > 19e-9]
    assert printed["comparator_delay_reset"] == pytest.approx(np.mean(np.array(rises[:7]) - np.array(falls[:7])),
                                                            abs=0.02e-9)
    assert printed["comparator_delay_reset"] == pytest.approx(1.40e-9, abs=0.05e-9)


def test_comparator_rise_and_fall_delays_not_swapped():
    known = KNOWN_COMPARATOR | {"trigger_delay_rise": 1.4e-9, "trigger_delay_fall": 0.5e-9}
    dynamic, static = comparator_decks(known)
    found, _ = model_bench.comparator(dynamic, static, {"periods": 7, "ratio_periods": 5}, {"ramp_level": 0.3})
    assert found["trigger_delay_rise"] == pytest.approx(1.4e-9, abs=0.05e-9)
    assert found["trigger_delay_fall"] == pytest.approx(0.5e-9, abs=0.05e-9)


def test_comparator_refuses_a_missing_edge_or_a_dead_sweep():
    dynamic, static = comparator_decks(KNOWN_COMPARATOR)
    pwm = dynamic["v(pwm)"].real.copy()
    pwm[(dynamic.time > 60e-9) & (dynamic.time < 80e-9)] = 0.0
    broken = plot({name: (pwm if name == "v(pwm)" else dynamic[name].real) for name in dynamic.variables})
    with pytest.raises(model_bench.BenchError, match="period from 60"):
        model_bench.comparator(broken, static, {"periods": 7, "ratio_periods": 5}, {"ramp_level": 0.3})
    dead = plot({name: (0 * static.time if name == "v(pwm)" else static[name].real) for name in static.variables})
    with pytest.raises(model_bench.BenchError, match="never switched"):
        model_bench.comparator(dynamic, dead, {"periods": 7, "ratio_periods": 5}, {"ramp_level": 0.3})


def test_bang_bang_trip_sequence():
    time = np.arange(0, 1550e-9 + 1e-12, 0.5e-9)
    difference = np.interp(time, [0, 20e-9, 540e-9, 550e-9, 570e-9, 580e-9, 820e-9, 830e-9, 1230e-9, 1240e-9, 1550e-9],
                           [0.02, 0.02, 0.15, 0.02, 0.02, 0.12, 0.36, 0.12, 0.02, 0.16, 0.16])
    # on at 85 mV, lifted to 245 mV for 300 ns after each turn-off, off at 60 mV
    on, state, lift_until = np.zeros_like(time), False, -1.0
    for index, (moment, value) in enumerate(zip(time, difference)):
        trip = 0.245 if moment < lift_until else 0.085
        if not state and value > trip:
            state = True
        elif state and value < 0.060:
            state, lift_until = False, moment + 300e-9
        on[index] = 3.3 if state else 0.0
    transient = plot({"time": time, "v(env)": 1.4 + 0 * time, "v(fb)": 1.4 - difference, "v(vdda)": 3.3 + 0 * time,
                      "v(xbangbang.on)": on})
    found = model_bench.bangbang_trip(transient, {"hold_test_at": 1240e-9, "hold_test": 0.16})
    for name, level, rate, within in (("on", 0.085, 0.25e6, 0.5e-3), ("off", 0.060, -0.25e6, 0.5e-3),
                                      ("lifted", 0.245, 1e6, 1.5e-3)):
        assert found[name][0] == pytest.approx(level, abs=within)
        assert found[name][1] == pytest.approx(rate, rel=1e-3)
    assert found["hold"] == pytest.approx(300e-9, abs=1e-9)
    with pytest.raises(model_bench.BenchError, match="on, off, on"):
        model_bench.bangbang_trip(plot({"time": time, "v(env)": 1.4 + 0 * time, "v(fb)": 1.4 - difference,
                                        "v(vdda)": 3.3 + 0 * time, "v(xbangbang.on)": 0 * time}), {})


def test_bang_bang_thresholds_taken_back_by_the_lag():
    # The comparator decides 17 ns after ENV less FB crosses 85 mV and 15 ns after it falls through 58 mV, and the
    # array's current follows each decision by 1 ns. The trip deck's slow sweeps then read the lagged points.
    offset, release, lag_on, lag_off, switch, lift, hold = 0.085, 0.058, 17e-9, 15e-9, 1e-9, 0.195, 340e-9
    trip = {"on": (offset + 0.25e6 * lag_on, 0.25e6), "off": (release - 0.25e6 * lag_off, -0.25e6),
            "lifted": (offset + lift + 1e6 * lag_on, 1e6), "hold": hold}
    time = np.arange(0, 300e-9 + 1e-13, 0.02e-9)
    difference = np.interp(time, [0, 2e-9, 22e-9, 160e-9, 300e-9], [0, 0, 1.6, -0.1, -0.1])
    decided_on = np.interp(offset, difference[time < 22e-9], time[time < 22e-9]) + lag_on
    falling = time > 22e-9
    decided_off = np.interp(release, difference[falling][::-1], time[falling][::-1]) + lag_off
    on = np.where((time >= decided_on) & (time < decided_off), 3.3, 0.0)
    current = 0.096 * (np.clip((time - decided_on - 0.5e-9) / 1e-9, 0, 1)
                       - np.clip((time - decided_off - 0.5e-9) / 1e-9, 0, 1))
    transient = plot({"time": time, "v(env)": 2.2 + 0 * time, "v(fb)": 2.2 - difference, "v(vdda)": 3.3 + 0 * time,
                      "v(xbangbang.on)": on, "i(vsense)": current})
    found, delays = model_bench.bangbang(trip, transient)
    assert found["bangbang_offset"] == pytest.approx(offset, abs=0.1e-3)
    assert found["bangbang_hysteresis"] == pytest.approx(offset - release, abs=0.2e-3)
    assert found["bangbang_hold_lift"] == pytest.approx(lift, abs=0.2e-3)
    assert found["bangbang_current"] == pytest.approx(0.096)
    assert delays["bangbang_delay_on"] == pytest.approx(lag_on + switch, abs=0.1e-9)
    assert delays["bangbang_delay_off"] == pytest.approx(lag_off + switch, abs=0.1e-9)
    assert found["bangbang_delay"] == pytest.approx(17e-9, abs=0.1e-9)
    assert found["bangbang_hold_off"] == pytest.approx(hold + lag_off + switch - 2 * 17e-9, abs=0.2e-9)


def test_devices_scales_and_clamp():
    operating = plot({"v(lx)": [-0.34], "v(resistor_top)": [1.0], "i(vresistor)": [-1.0 / 97.0e3]}, "Operating Point")
    frequency, capacitance = 1e6, 3.9e-12
    alternating = plot({"frequency": [frequency + 0j], "v(capacitor_top)": [1 + 0j],
                        "i(vcapacitor)": [-2j * math.pi * frequency * capacitance]}, "AC Analysis")
    found = model_bench.devices(operating, alternating)
    assert found["resistor_scale"] == pytest.approx(97.0e3 / model_bench.RESISTOR_AT_TT)
    assert found["capacitor_scale"] == pytest.approx(3.9e-12 / model_bench.CAPACITOR_AT_TT)
    assert found["clamp_drop"] == pytest.approx(0.34)


def test_ota_response_fit():
    frequency = np.geomspace(1, 1e9, 91)
    s = 2j * math.pi * frequency
    gain, unity, zero, pole = 5000.0, 150e6, 50e6, 600e6
    response = gain * (1 + s / (2 * math.pi * zero)) / ((1 + s * gain / (2 * math.pi * unity))
                                                        * (1 + s / (2 * math.pi * pole)))
    found = model_bench.ota_response(frequency, response, gain)
    assert found["ota_unity"] == pytest.approx(unity, rel=1e-3)
    assert found["ota_zero"] == pytest.approx(zero, rel=1e-3)
    assert found["ota_pole"] == pytest.approx(pole, rel=1e-3)
    with pytest.raises(model_bench.BenchError, match="too few points"):
        model_bench.ota_response(frequency[:40], response[:40], gain)
    with pytest.raises(model_bench.BenchError, match="departs"):
        model_bench.ota_response(frequency, response * np.exp(1j * frequency / 2e8), gain)


RECOVERY = {"error_small": 10e-3, "error_large": 20e-3, "low_small": 100e-9, "high_small": 450e-9,
            "low_large": 800e-9, "high_large": 1150e-9, "recovery_stop": 1400e-9}


def recovery_run(known, offset=1e-3):
    """VC of the model's OTA through the recovery deck's inputs, stepped as the model steps it."""
    step = 25e-12
    time = np.arange(0, RECOVERY["recovery_stop"], step)
    edges = [0, RECOVERY["low_small"], RECOVERY["high_small"] - 100e-9, RECOVERY["high_small"],
             RECOVERY["low_large"] - 100e-9, RECOVERY["low_large"], RECOVERY["high_large"] - 100e-9,
             RECOVERY["high_large"], math.inf]
    levels = [-0.1, 0.01, 0.1, -0.01, -0.1, 0.02, 0.1, -0.02]
    error = np.array([levels[np.searchsorted(edges, moment, side="right") - 1] for moment in time]) - offset
    gain, low, high = 5000.0, 0.02, 1.0
    first_decay = math.exp(-2 * math.pi * known["ota_unity"] / gain * step)
    output_decay = math.exp(-2 * math.pi * known["ota_pole"] * step)
    lead = known["ota_pole"] / known["ota_zero"]
    first = lagged = low
    control = np.empty_like(time)
    for index, value in enumerate(error):
        first = gain * value + (first - gain * value) * first_decay
        first = min(max(first, low - known["ota_overrange_low"]), high + known["ota_overrange_high"])
        lagged = first + (lagged - first) * output_decay
        drive = lagged + lead * (first - lagged)
        if drive < low + known["control_knee_low"]:
            drive = low + known["control_knee_low"] * math.exp((drive - low) / known["control_knee_low"] - 1)
        elif drive > high - known["control_knee_high"]:
            drive = high - known["control_knee_high"] * math.exp((high - drive) / known["control_knee_high"] - 1)
        control[index] = drive
    return plot({"time": time, "v(vc_alone)": control})


def test_ota_recovery_gives_over_range_and_knee_of_each_limit():
    known = {"ota_unity": 180e6, "ota_zero": 60e6, "ota_pole": 500e6, "ota_overrange_low": 1.2,
             "ota_overrange_high": 0.6, "control_knee_low": 0.2, "control_knee_high": 0.12}
    found = model_bench.ota_recovery(recovery_run(known), RECOVERY, known)
    assert found["ota_overrange_low"] == pytest.approx(1.2, rel=0.05)
    assert found["ota_overrange_high"] == pytest.approx(0.6, rel=0.05)
    assert found["control_knee_low"] == pytest.approx(0.2, rel=0.1)
    assert found["control_knee_high"] == pytest.approx(0.12, rel=0.1)


def test_ota_recovery_refuses_a_limit_never_left():
    known = {"ota_unity": 180e6, "ota_zero": 60e6, "ota_pole": 500e6, "ota_overrange_low": 1.2,
             "ota_overrange_high": 0.6, "control_knee_low": 0.2, "control_knee_high": 0.12}
    run = recovery_run(known)
    stuck = np.where(run.time > RECOVERY["low_small"], 0.02, run["v(vc_alone)"].real)
    with pytest.raises(model_bench.BenchError, match="OTA recovery deck"):
        model_bench.ota_recovery(plot({"time": run.time, "v(vc_alone)": stuck}), RECOVERY, known)


def test_ramp_timing_against_the_clock():
    # the model's ramp shape, with CLK crossing half of VDDA at 2.25 ns and every 20 ns
    low, slope, end, fall_start, fall = -0.01, 0.04e9, 1.6e-9, 0.3e-9, 0.5e-9
    time = np.arange(0, 225e-9, 0.01e-9)
    phase = (time - 2.25e-9) % 20e-9
    rising = low + slope * (phase - end)
    top = low + slope * (20e-9 + fall_start - end)
    falling = low + (top - low) * (1 - (phase - fall_start) / fall)
    ramp = np.where(phase < fall_start, low + slope * (phase + 20e-9 - end),
                    np.where(phase < fall_start + fall, falling, np.where(phase < end, low, rising)))
    clock = np.where(((time - 2.25e-9) % 20e-9) < 10e-9, 3.3, 0.0)
    found = model_bench.ramp(plot({"time": time, "v(ramp)": ramp, "v(clk)": clock, "v(vdda)": 3.3 + 0 * time}),
                             {"first_edge": 142e-9, "periods": 4})
    assert found["ramp_low"] == pytest.approx(low, abs=1e-4)
    assert found["reset_end"] == pytest.approx(end, abs=0.02e-9)
    assert found["reset_fall_start"] == pytest.approx(fall_start, abs=0.02e-9)
    assert found["reset_fall"] == pytest.approx(fall, abs=0.02e-9)
    assert found["ramp_peak_at"] == pytest.approx(fall_start, abs=0.02e-9)
    assert found["ramp_high"] == pytest.approx(top, abs=1e-3)
    with pytest.raises(model_bench.BenchError, match="clock edges"):
        model_bench.ramp(plot({"time": time, "v(ramp)": ramp, "v(clk)": 0 * time, "v(vdda)": 3.3 + 0 * time}),
                         {"first_edge": 142e-9, "periods": 4})


def assisted_step(extra, plateau_level):
    """The 0.6 to 2.2 V step's output with a triangle ripple of 20 mV that a period's average removes: 0.6 V, then
    a rise of 20 ns, extra above 2.2 V from 40 to 140 ns after the step, and plateau_level from 270 ns."""
    at = model_bench.STEP_AT
    time = np.arange(0, model_bench.STEP_STOP + 1e-12, 0.05e-9)
    level = np.interp(time - at, [0, 20e-9, 30e-9, 40e-9, 140e-9, 150e-9, 260e-9, 270e-9],
                      [0.6, 2.2, 2.2, 2.2 + extra, 2.2 + extra, 2.2, 2.2, plateau_level])
    phase = (time / model_bench.PERIOD) % 1.0
    return time, level + 0.02 * (np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5)


def test_overshoot_and_plateau_of_the_assisted_step():
    time, output = assisted_step(0.16, 2.25)
    assert model_bench.overshoot(time, output, model_bench.STEP_AT, model_bench.STEP_STOP, 0.6, 2.2) == \
        pytest.approx(10.0, abs=0.01)
    assert model_bench.plateau(time, output, model_bench.STEP_AT, 2.2) == pytest.approx(0.05, abs=1e-4)
    time, output = assisted_step(-0.1, 2.17)
    low = np.where(time > model_bench.STEP_AT + 25e-9, np.minimum(output, 2.19), output)
    assert model_bench.overshoot(time, low, model_bench.STEP_AT, model_bench.STEP_STOP, 0.6, 2.2) == 0.0
    assert model_bench.plateau(time, output, model_bench.STEP_AT, 2.2) == pytest.approx(-0.03, abs=1e-4)
    with pytest.raises(model_bench.BenchError, match="not inside the run"):
        model_bench.plateau(time[time < 0.8e-6], output[time < 0.8e-6], model_bench.STEP_AT, 2.2)


def test_model_stability_step():
    # A first-order rise of 40 ns to 1.9 V: averaged over 20 ns, it stays outside 5 mV until
    # 40 ns ln(100 (exp(0.5) - 1) / 0.5) after the step, and never overshoots.
    at, tau = model_bench.STABILITY_AT, 40e-9
    time = np.arange(0, model_bench.STABILITY_STOP + 1e-12, 0.05e-9)
    output = 1.4 + 0.5 * (1 - np.exp(-np.maximum(time - at, 0) / tau))
    overshoot, settle = model_bench.stability(time, output)
    assert settle == pytest.approx(tau * math.log(100 * (math.exp(0.5) - 1) / 0.5), abs=0.5e-9)
    assert overshoot == pytest.approx(0, abs=1e-3)
    with pytest.raises(model_bench.BenchError, match="stability"):
        model_bench.stability(time, output + 0.02 * np.maximum(time - 1.7e-6, 0) / 0.3e-6)
