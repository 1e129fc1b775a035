# ----------------------------------------------------------------------------
# test_floatchar.py  floating-bottom branch windows, fit and output
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from hogback import branchchar, design, floatchar
from hogback.branchchar import CharacteriseError

PERIOD = 1.0 / floatchar.FCLK
LEVELS = np.array(floatchar.LEVELS)
C_ALPHA = design.capacitors(1)["alpha"] * 1e-13
C_C2 = design.capacitors(1)["c2"] * 1e-13
C2_TRUE = (5e-20, -2e-16, 3e-20, 1.2e-16)
ALPHA_TRUE = (-1e-19, 2.8e-15, 2e-19, -1.4e-15)

# phase edges after each clock edge, and their length
PH_FALL = 150e-9
PH_RISE = 250e-9
EDGE = 5e-9
# charge that each gate leaves on both sides alike
COMMON = 1e-16


def polynomial(coefficients, v):
    return sum(c * v ** k for k, c in enumerate(coefficients))


# ============================================================================
# Synthetic run
# ============================================================================
class Wave:
    """Piecewise-linear waveform built from steps with short ramps."""

    def __init__(self, value=0.0):
        self.points = [(0.0, value)]

    @property
    def value(self):
        return self.points[-1][1]

    def step(self, time, value, ramp=EDGE):
        self.points += [(time, self.value), (time + ramp, value)]

    def at(self, grid):
        time, value = zip(*self.points)
        return np.interp(grid, time, value)


def record(c2=C2_TRUE, alpha=ALPHA_TRUE, c_alpha=C_ALPHA, rise=PH_RISE, extra=None):
    """Meter columns of a run of the deck with the given kept charges.

    Every top plate's charge is followed, side by side, and each meter reads
    the charge that its plate gives up. extra adds charge to C2's kept
    charge in the period of that index.
    """
    starts, stop = branchchar.schedule()
    stop += 0.3 * PERIOD
    extra = extra or {}

    def level(time):
        index = np.searchsorted(starts, time, side="right") - 1
        return LEVELS[max(index, 0)]

    ph1, ph2 = Wave(), Wave()
    c2_plates = {side: Wave(-C_C2 * side * LEVELS[0] / 2) for side in (1, -1)}
    alpha_plates = {side: Wave(0.0) for side in (1, -1)}
    events = [(start, "level") for start in starts[1:]]
    for k in range(int(stop / PERIOD) + 1):
        edge = k * PERIOD
        events += [(edge + PH_FALL, "ph2 falls"), (edge + rise, "ph1 rises"),
                   (edge + 0.5 * PERIOD + PH_FALL, "ph1 falls"), (edge + 0.5 * PERIOD + rise, "ph2 rises")]
    for time, kind in sorted(events):
        v = level(time + 1e-9)
        for side in (1, -1):
            c2_plate, alpha_plate = c2_plates[side], alpha_plates[side]
            if kind == "ph2 falls" and time > PERIOD / 2:
                kept = COMMON + side * (polynomial(c2, v) + extra.get(round(time / PERIOD), 0.0)) / 2
                c2_plate.step(time, c2_plate.value + kept)
            elif kind == "ph2 rises":
                c2_plate.step(time, -C_C2 * side * v / 2)
                alpha_plate.step(time, 0.0)
            elif kind == "ph1 rises":
                alpha_plate.step(time, -c_alpha * side * v / 2)
            elif kind == "ph1 falls":
                alpha_plate.step(time, alpha_plate.value - COMMON - side * polynomial(alpha, v) / 2)
            elif kind == "level" and ph1.value > 0:
                alpha_plate.step(time, -c_alpha * side * v / 2, ramp=branchchar.RAMP)
        if kind in ("ph1 rises", "ph1 falls"):
            ph1.step(time, 1.8 if kind == "ph1 rises" else 0.0)
        elif kind in ("ph2 rises", "ph2 falls") and time > PERIOD / 2:
            ph2.step(time, 1.8 if kind == "ph2 rises" else 0.0)

    alone = Wave()
    for k, step in enumerate(branchchar.UNIT_STEPS):
        alone.step((k + 0.1) * PERIOD, alone.value + step, ramp=0.3 * PERIOD)

    waves = [c2_plates[1], c2_plates[-1], alpha_plates[1], alpha_plates[-1]]
    grid = np.unique(np.concatenate([[time for time, _ in wave.points] for wave in waves + [alone, ph1, ph2]]
                                    + [[stop]]))
    grid = grid[grid <= stop]
    given = [-(wave.at(grid) - wave.at(grid)[0]) / branchchar.METER for wave in waves]
    columns = given + [c_alpha * alone.at(grid) / branchchar.METER, ph1.at(grid), ph2.at(grid)]
    return grid, columns


def write_record(folder, grid, columns):
    rows = [" ".join(f"{value:.15e}" for pair in zip([t] * len(values), values) for value in pair)
            for t, values in zip(grid, zip(*columns))]
    (folder / "floating_charges.txt").write_text("\n".join(rows) + "\n")


def analysed(folder, **options):
    write_record(folder, *record(**options))
    return floatchar.analyse(folder, 0.0)


# ============================================================================
# Windows and fit
# ============================================================================
def test_known_charges_are_recovered(tmp_path):
    values = analysed(tmp_path)
    for name, true in (("c2", C2_TRUE), ("alpha", ALPHA_TRUE)):
        for k, coefficient in enumerate(true):
            assert values[f"{name}_q{k}"] == pytest.approx(coefficient, rel=1e-6, abs=1e-24)
    assert set(values) == set(floatchar.KEYS)
    assert "c2_q3 = " in (tmp_path / "floating_fit.txt").read_text()


def test_doubled_cubic_is_told_apart(tmp_path):
    c2 = C2_TRUE[:3] + (2 * C2_TRUE[3],)
    alpha = ALPHA_TRUE[:3] + (2 * ALPHA_TRUE[3],)
    values = analysed(tmp_path, c2=c2, alpha=alpha)
    assert values["c2_q3"] == pytest.approx(2 * C2_TRUE[3], rel=1e-6)
    assert values["alpha_q3"] == pytest.approx(2 * ALPHA_TRUE[3], rel=1e-6)


def test_sign_of_the_cubic_is_kept(tmp_path):
    values = analysed(tmp_path, c2=C2_TRUE[:3] + (-C2_TRUE[3],), alpha=ALPHA_TRUE[:3] + (-ALPHA_TRUE[3],))
    assert values["c2_q3"] == pytest.approx(-C2_TRUE[3], rel=1e-6)
    assert values["alpha_q3"] == pytest.approx(-ALPHA_TRUE[3], rel=1e-6)


def test_swapped_alpha_sides_are_caught(tmp_path):
    grid, columns = record()
    columns[2], columns[3] = columns[3], columns[2]
    write_record(tmp_path, grid, columns)
    with pytest.raises(CharacteriseError, match="wrong sign"):
        floatchar.analyse(tmp_path, 0.0)


def test_held_c2_plate_is_caught(tmp_path):
    with pytest.raises(CharacteriseError, match="wrong plate"):
        analysed(tmp_path, c2=(0.0, C_C2, 0.0, 0.0))


def test_alpha_capacitor_of_the_wrong_size_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="alpha alone"):
        analysed(tmp_path, c_alpha=0.8e-13)


def test_unsettled_level_fails(tmp_path):
    # period 13 is in C2's first window of level 5
    with pytest.raises(CharacteriseError, match="C2, level 5: charge not settled"):
        analysed(tmp_path, extra={13: 1e-17})


def test_short_phase_gap_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="phase gap"):
        analysed(tmp_path, rise=PH_FALL + 3e-9)


def test_window_charges_take_the_last_window():
    time = np.array([0.0, 1e-6, 1.01e-6, 3e-6, 3.01e-6, 5e-6])
    positive = np.array([0.0, 0.0, 2.0, 2.0, 4.0, 4.0])
    table = floatchar.window_charges(time, positive, -positive, [[0.5e-6, 2.5e-6]], [[2e-6, 4e-6]], 1e-18)
    assert table[0, :3] == pytest.approx([2e-12, -2e-12, 4e-12])


def test_crossing_reads_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert floatchar.crossing(time, wave, 0.9, 0.0, rising=True) == pytest.approx(1.5)
    assert floatchar.crossing(time, wave, 0.9, 1.6, rising=False) == pytest.approx(3.5)
    with pytest.raises(CharacteriseError, match="no phase edge"):
        floatchar.crossing(time, wave, 0.9, 3.6, rising=False)


# ============================================================================
# Simulator output
# ============================================================================
def test_missing_output_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        floatchar.analyse(tmp_path, 0.0)


@pytest.mark.parametrize("damage", ["word", "nan", "short row", "columns"])
def test_garbled_output_fails(tmp_path, damage):
    write_record(tmp_path, *record())
    path = tmp_path / "floating_charges.txt"
    lines = path.read_text().splitlines()
    words = lines[40].split()
    if damage == "word":
        words[5] = "0.1x"
    elif damage == "nan":
        words[3] = "nan"
    elif damage == "short row":
        words = words[:-1]
    lines[40] = " ".join(words)
    if damage == "columns":
        lines = [" ".join(line.split()[:10]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError):
        floatchar.analyse(tmp_path, 0.0)


def test_missing_input_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        floatchar.run(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


# ============================================================================
# Deck
# ============================================================================
def test_deck_uses_the_cells_as_given():
    deck = floatchar.DECK.read_text()
    assert not deck.startswith("*")
    assert ".include floating_setup.spice" in deck
    assert "set num_threads=1" in deck
    assert not re.search(r"^\s*\.subckt", deck, re.MULTILINE | re.IGNORECASE)
    assert "klu" not in deck.lower()
    assert len(re.findall(r"^XC2[pn]d\s.*tgate_dummy$", deck, re.MULTILINE)) == 2
    assert "wrdata floating_charges.txt" in deck
    assert len(re.search(r"^wrdata (.*)$", deck, re.MULTILINE).group(1).split()) == 1 + floatchar.COLUMNS
