# ----------------------------------------------------------------------------
# test_model.py  charge-level section model and capacitor arrays
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hogback import caparray, design, measure, section
from hogback import offsets as offsets_module

FS = 60e3
PERIODS = 1200


def gain_db(freq, switched=True, staircase=False, sections=None):
    sections = sections or [design.capacitors(1), design.capacitors(2)]
    end_ph1, end_ph2 = section.clock_times(PERIODS, FS)
    vin1 = np.sin(2 * math.pi * freq * end_ph1)
    vin2 = vin1 if staircase else np.sin(2 * math.pi * freq * end_ph2)
    out = section.cascade(sections, vin1, vin2, switched_feedin=switched)
    (amplitude,), _ = measure.fit_tones(end_ph1[PERIODS // 2:], out[PERIODS // 2:], [freq])
    return measure.db(amplitude)


def test_coefficients():
    k = design.coefficients()
    assert k.sigma == pytest.approx(0.052408, abs=1e-6)
    assert k.g1 == pytest.approx(0.0029577, abs=1e-7)
    assert k.s22 == pytest.approx(0.159624, abs=1e-6)
    assert k.n02 * k.alpha / (k.alpha + k.beta) == pytest.approx(k.g1, rel=1e-12)


def test_cascade_gain_at_1k():
    assert gain_db(1e3) == pytest.approx(-6.02, abs=0.01)


def test_cascade_rejection_at_4k():
    assert -gain_db(4e3) == pytest.approx(48.7, abs=0.05)


def test_dc_gain_is_unity():
    out = section.cascade([design.capacitors(1), design.capacitors(2)], np.ones(600))
    assert out[-1] == pytest.approx(1.0, abs=1e-6)


def test_one_section_inverts():
    out = section.simulate(design.capacitors(1), np.ones(600))
    assert out[-1] == pytest.approx(-1.0, abs=1e-6)


def test_continuous_input_equals_staircase():
    continuous = gain_db(1e3)
    staircase = gain_db(1e3, switched=False, staircase=True)
    assert continuous == pytest.approx(staircase, abs=0.02)


def test_unswitched_feedin_with_continuous_input_is_off():
    assert gain_db(1e3, switched=False) == pytest.approx(-6.23, abs=0.02)


def test_unswitched_feedin_needs_ph2_input():
    with pytest.raises(ValueError):
        section.simulate(design.capacitors(1), np.ones(10), switched_feedin=False)


def test_section_two_is_section_one_doubled():
    one, two = design.capacitors(1), design.capacitors(2)
    for name in design.BRANCHES:
        if name != "cr":
            assert two[name] == pytest.approx(2 * one[name], rel=1e-12)


def test_section_one_spread():
    caps = design.capacitors(1)
    assert min(caps.values()) == pytest.approx(1.0)
    assert sum(caps.values()) - caps["cr"] == pytest.approx(60.7, abs=0.1)


def test_pieces_keep_unit_perimeter_ratio():
    side = caparray.UNIT_SIDE_UM
    for units in (1.0575, 1.5, 1.9):
        width, length = caparray.piece(units)
        assert 2 * (width + length) / (width * length) == pytest.approx(4 / side, rel=5e-3)
        assert caparray.unit_capacitance(width, length) / caparray.unit_capacitance(side, side) == \
            pytest.approx(units, rel=1e-3)
    with pytest.raises(ValueError):
        caparray.piece(0.5)


def test_built_arrays_match_design():
    for smallest in (1, 2):
        caps = design.capacitors(smallest)
        built = caparray.built(caps)
        for name in caps:
            assert built[name] == pytest.approx(caps[name], rel=1e-3)


def test_built_response_within_budget():
    sections = [caparray.built(design.capacitors(1)), caparray.built(design.capacitors(2))]
    assert gain_db(1e3, sections=sections) == pytest.approx(-6.02, abs=0.02)


def test_z_domain_matches_charge_model():
    for freq in (200.0, 1e3, 4e3):
        assert design.cascade_response_db([freq])[0] == pytest.approx(gain_db(freq), abs=0.01)


# ============================================================================
# Amplifier offsets
# ============================================================================
def test_offsets_at_dc():
    """The first integrator's offset reaches the output through S01 and S21,
    the second integrator's is taken out by the first, and the resampler's
    passes once."""
    sections = [design.capacitors(1), design.capacitors(2)]
    one = design.capacitors(1)
    finals = [final for final, _ in section.offset_settling(sections, periods=1200)]
    assert finals[0] == pytest.approx(-(one["s01"] + one["s21"]) / one["s21"], abs=1e-4)
    assert finals[1] == pytest.approx(0.0, abs=1e-4)
    assert finals[2] == pytest.approx(-1.0, abs=1e-4)
    assert finals[3:] == pytest.approx([-finals[0], 0.0, 1.0], abs=1e-4)


def test_offsets_settle_through_the_poles():
    sections = [design.capacitors(1), design.capacitors(2)]
    errors = [error for _, error in section.offset_settling(sections)]
    assert errors[0] > 1.0
    assert errors[5] == pytest.approx(0.0, abs=1e-9)


# ============================================================================
# Wake-up with random offsets
# ============================================================================
def test_settled_state_leaves_nothing_to_settle():
    caps = design.capacitors(1)
    offsets = (1e-3, -2e-3, 0.5e-3)
    v1, v2, held, plate = section.settled_state(caps, offsets)
    assert v2 == pytest.approx(2e-3, rel=1e-9)
    assert v1 == pytest.approx((caps["s22"] * 2e-3 + (caps["alpha"] * caps["beta"] / (caps["alpha"] + caps["beta"])
                                + caps["i12"] + caps["s22"]) * 2e-3) / caps["i12"], rel=1e-9)
    out = section.simulate(caps, np.zeros(50), offsets=offsets, start=(v1, v2, held, plate))
    assert np.ptp(out) == pytest.approx(0.0, abs=1e-12)
    assert out[0] == pytest.approx(2.5e-3, rel=1e-9)


def test_autozero_leaves_open_loop_residue():
    offsets = np.zeros(6)
    offsets[5] = 1.0
    plain = offsets_module.run(offsets_module.plain(), offsets)
    zeroed = offsets_module.run(offsets_module.autozero(), offsets)
    assert plain[-1] == pytest.approx(1.0, abs=1e-9)
    assert zeroed[-1] == pytest.approx(1e-4, rel=1e-6)


def test_boost_keeps_the_response():
    gain, reject = offsets_module.response(offsets_module.boost(6, 14))
    assert gain == pytest.approx(-6.02, abs=0.01)
    assert reject == pytest.approx(48.7, abs=0.05)


def test_wake_fractions_at_tt():
    sigma = offsets_module.SIGMA["tt"]
    plain = offsets_module.settling(offsets_module.run(offsets_module.plain(), offsets_module.draw(sigma)))
    boosted = offsets_module.settling(offsets_module.run(offsets_module.boost(6, 14), offsets_module.draw(sigma)))
    assert plain["within"] == pytest.approx(0.328, abs=0.01)
    assert plain["period_99"] == 48
    assert boosted["within"] == 1.0
    assert boosted["period_all"] == 14


def test_needed_sigma():
    assert offsets_module.needed_sigma() == pytest.approx(0.88e-3, abs=0.01e-3)


def test_seeded_draw_repeats():
    first = offsets_module.evaluate(offsets_module.cds(), 5e-3)
    again = offsets_module.evaluate(offsets_module.cds(), 5e-3)
    other = offsets_module.evaluate(offsets_module.cds(), 5e-3, seed=offsets_module.SEED + 1)
    assert first == again
    assert first != other
