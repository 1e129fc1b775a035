# ----------------------------------------------------------------------------
# test_branchchar.py  switched branch fit, meters and simulator output
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from hogback import branchchar
from hogback.branchchar import CharacteriseError

UNIT = 1.0e-13
PERIOD = 1.0 / branchchar.FCLK
TRUE = (2e-18, -5e-17, 3e-18, 4e-17)
LEVELS = np.array(branchchar.LEVELS)


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def charges(levels=LEVELS, coefficients=TRUE, unit=UNIT):
    q0, q1, q2, q3 = coefficients
    v = np.asarray(levels)
    return unit * v + q0 + q1 * v + q2 * v ** 2 + q3 * v ** 3


def meter_record(per_period, periods, rise=0.6):
    """A meter that takes per_period[k] in period k, within 10 ns of rise * T."""
    time = [0.0]
    level = [0.0]
    total = 0.0
    for k in range(periods):
        start = (k + rise) * PERIOD
        time += [start, start + 10e-9, (k + 1) * PERIOD]
        total += per_period[k]
        level += [level[-1], total, total]
    return np.array(time), np.array(level) / branchchar.METER


def write_meters(path, rows):
    path.write_text("".join(" ".join(f"{word:.15e}" for word in row) + "\n" for row in rows))


# ============================================================================
# Fit
# ============================================================================
def test_fit_recovers_known_coefficients():
    coefficients, rms, worst = branchchar.fit(LEVELS, charges(), UNIT)
    for fitted, true in zip(coefficients, TRUE):
        assert fitted == near(true, 0.01)
    assert rms < 1e-24
    assert worst < 1e-24


def test_fit_tells_a_doubled_cubic_apart():
    doubled = TRUE[:3] + (2 * TRUE[3],)
    coefficients, _, _ = branchchar.fit(LEVELS, charges(coefficients=doubled), UNIT)
    assert coefficients[3] == near(2 * TRUE[3], 0.01)
    assert coefficients[3] != near(TRUE[3], 0.5)


def test_fit_keeps_the_sign_of_the_cubic():
    swapped = TRUE[:3] + (-TRUE[3],)
    coefficients, _, _ = branchchar.fit(LEVELS, charges(coefficients=swapped), UNIT)
    assert coefficients[3] == near(-TRUE[3], 0.01)


def test_fit_reports_what_a_cubic_misses():
    fifth = charges() + 1e-17 * LEVELS ** 5
    _, rms, _ = branchchar.fit(LEVELS, fifth, UNIT)
    coefficients, rms5, _ = branchchar.fit(LEVELS, fifth, UNIT, order=5)
    assert rms > 1e-19
    assert rms5 < 1e-24
    assert coefficients[5] == near(1e-17, 0.01)


def test_swapped_branch_sign_is_caught():
    coefficients, _, _ = branchchar.fit(LEVELS, charges(), UNIT)
    branchchar.check_sign(coefficients, UNIT)
    swapped, _, _ = branchchar.fit(LEVELS, -charges(), UNIT)
    with pytest.raises(CharacteriseError, match="wrong sign"):
        branchchar.check_sign(swapped, UNIT)


def test_doubled_branch_capacitor_is_caught():
    coefficients, _, _ = branchchar.fit(LEVELS, 2 * charges(), UNIT)
    with pytest.raises(CharacteriseError):
        branchchar.check_sign(coefficients, UNIT)


def test_fit_refuses_clustered_levels():
    levels = np.linspace(0.79, 0.8, 17)
    with pytest.raises(CharacteriseError, match="ill-conditioned"):
        branchchar.fit(levels, charges(levels), UNIT)


def test_fit_refuses_too_few_levels():
    levels = np.linspace(-0.8, 0.8, 5)
    with pytest.raises(CharacteriseError, match="too few"):
        branchchar.fit(levels, charges(levels), UNIT)


def test_fit_refuses_nan():
    values = charges()
    values[4] = np.nan
    with pytest.raises(CharacteriseError):
        branchchar.fit(LEVELS, values, UNIT)


# ============================================================================
# Meters
# ============================================================================
def test_level_charges_take_the_last_period():
    levels = [-0.5, 0.25]
    per_level = charges(levels) / 2
    positive = [per_level[0]] * 3 + [per_level[1]] * 3
    negative = [-q for q in positive]
    time, meter_p = meter_record(positive, 6)
    _, meter_n = meter_record(negative, 6)
    starts = np.array([1.25, 3.25]) * PERIOD
    table = branchchar.level_charges(time, meter_p, meter_n, starts, 2, PERIOD, 1e-21)
    assert table[:, 2] == near(charges(levels), 1e-9)
    assert table[:, 0] == near(per_level, 1e-9)


def test_unsettled_level_fails():
    positive = [4.0e-14, 4.0e-14, 4.001e-14, 2e-14, 2e-14, 2e-14]
    time, meter_p = meter_record(positive, 6)
    _, meter_n = meter_record([-q for q in positive], 6)
    starts = np.array([1.25, 3.25]) * PERIOD
    with pytest.raises(CharacteriseError, match="not settled"):
        branchchar.level_charges(time, meter_p, meter_n, starts, 2, PERIOD, 1e-19)


def test_window_outside_the_run_fails():
    time, meter = meter_record([1e-14] * 3, 3)
    with pytest.raises(CharacteriseError, match="outside"):
        branchchar.window_charge(time, meter, 2.5 * PERIOD, 3.5 * PERIOD)


def unit_record(unit, steps):
    time = np.linspace(0.0, 2 * PERIOD, 4001)
    plate = np.zeros_like(time)
    for k, step in enumerate(steps):
        plate += step * np.clip((time / PERIOD - k - 0.1) / 0.3, 0.0, 1.0)
    return time, unit * plate / branchchar.METER


def test_unit_capacitance_from_its_steps():
    time, meter = unit_record(UNIT, branchchar.UNIT_STEPS)
    assert branchchar.unit_capacitance(time, meter) == near(UNIT, 1e-9)


def test_unit_capacitance_with_a_swapped_plate_fails():
    time, meter = unit_record(-UNIT, branchchar.UNIT_STEPS)
    with pytest.raises(CharacteriseError, match="not positive"):
        branchchar.unit_capacitance(time, meter)


def test_unit_capacitance_with_disagreeing_steps_fails():
    time, meter = unit_record(UNIT, (0.4, -0.4))
    with pytest.raises(CharacteriseError, match="disagree"):
        branchchar.unit_capacitance(time, meter)


def test_unit_capacitance_of_the_wrong_plate_fails():
    time, meter = unit_record(2 * UNIT, branchchar.UNIT_STEPS)
    with pytest.raises(CharacteriseError, match="far from"):
        branchchar.unit_capacitance(time, meter)


# ============================================================================
# Simulator output
# ============================================================================
def test_meters_read_back(tmp_path):
    path = tmp_path / "meters.txt"
    write_meters(path, [(t, 1e-3 * t, t, -t, t, 0.0) for t in (0.0, 1e-6, 2e-6)])
    time, (positive, negative, unit) = branchchar.read_meters(path)
    assert time[-1] == 2e-6
    assert negative[-1] == -2e-6


def test_missing_meter_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        branchchar.read_meters(tmp_path / "absent.txt")


def test_empty_meter_file_fails(tmp_path):
    path = tmp_path / "meters.txt"
    path.write_text("\n")
    with pytest.raises(CharacteriseError, match="no data"):
        branchchar.read_meters(path)


@pytest.mark.parametrize("bad", [
    " 1e-6 0.1 1e-6 0.2 1e-6\n",
    " 1e-6 0.1 1e-6 x 1e-6 0.3\n",
    " 1e-6 nan 1e-6 0.2 1e-6 0.3\n",
    " 0 0.1 0 0.2 0 0.3\n",
])
def test_garbled_meter_file_fails(tmp_path, bad):
    path = tmp_path / "meters.txt"
    path.write_text(" 0 0 0 0 0 0\n" + bad)
    with pytest.raises(CharacteriseError):
        branchchar.read_meters(path)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xcaps 0 0 caparray1",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "tran simulation(s) aborted",
    "Warning: source stepping failed",
])
def test_simulator_failures_are_caught(line):
    with pytest.raises(CharacteriseError):
        branchchar.check_log(0, "Circuit: branch\n" + line + "\n")


def test_clean_log_passes_and_exit_code_counts():
    log = "Circuit: branch\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    branchchar.check_log(0, log)
    with pytest.raises(CharacteriseError, match="exited"):
        branchchar.check_log(1, log)


def test_missing_input_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        branchchar.run(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


# ============================================================================
# Deck
# ============================================================================
def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return np.array(words[0::2], float), np.array(words[1::2], float)


def test_setup_steps_the_levels_with_the_p_input_high():
    text = branchchar.setup_text("/h/header.spice", "/h/cells.spice")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    starts, stop = branchchar.schedule()
    for name, sign in (("vsp", 1.0), ("vsn", -1.0)):
        time, value = pwl_points(text, name)
        assert np.all(np.diff(time) > 0)
        middle = starts + branchchar.PERIODS_PER_LEVEL * PERIOD / 2
        assert np.interp(middle, time, value) == pytest.approx(sign * LEVELS / 2, abs=1e-12)
        assert np.interp(starts[0] + 2 * PERIOD, time, value) == pytest.approx(sign * LEVELS[0] / 2)
    assert float(re.search(r"stop=(\S+)", text).group(1)) == pytest.approx(stop)


def test_deck_uses_the_cells_as_given():
    deck = branchchar.DECK.read_text()
    assert not deck.startswith("*")
    assert ".include branch_setup.spice" in deck
    assert "set num_threads=1" in deck
    assert not re.search(r"^\s*\.subckt", deck, re.MULTILINE | re.IGNORECASE)
    assert "klu" not in deck.lower()


def test_own_voltage_turns_the_even_terms():
    assert branchchar.own_voltage([1e-20, -5e-17, 2e-20, 4e-17]) == [-1e-20, -5e-17, -2e-20, 4e-17]
