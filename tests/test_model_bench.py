# ----------------------------------------------------------------------------
# test_model_bench.py  model and agreement benches around the model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from hogback import agreement, design, model, post, realmodel, section

FS = design.FS


def linear_params(**changes):
    values = {"amp_a1": 0.0, "amp_a2": 0.0, "amp_a3": 0.0, "amp_swing": 1e3, "amp_gbw": 1e15,
              "amp_slew": 1e15, "unit_c": 1e-13}
    values.update(model.capacitors())
    values.update({name: 0.0 for name in realmodel.PARAMETERS if name not in values})
    values.update(changes)
    return values


# ============================================================================
# Model bench
# ============================================================================
def test_capacitors_carry_every_section_name():
    names = [name for name in realmodel.PARAMETERS if name.startswith(("s1_", "s2_"))]
    assert sorted(model.capacitors()) == sorted(names)
    assert model.capacitors()["s2_c1"] == pytest.approx(2 * model.capacitors()["s1_c1"])


def test_linear_parameters_fail(tmp_path):
    params = tmp_path / "params.txt"
    realmodel.write_params(linear_params(), params)
    with pytest.raises(model.ModelError, match="linear"):
        model.tone_distortion(tmp_path, params)


def test_known_amplifier_cubic_reads_its_distortion(tmp_path):
    """Only the amplifiers bend, each by the same cubic; doubling it reads 6 dB more."""
    figures = []
    for cubic in (2e-3, 4e-3):
        params = tmp_path / f"params_{cubic}.txt"
        realmodel.write_params(linear_params(amp_a1=1e-4, amp_a3=cubic), params)
        figures.append(model.tone_distortion(tmp_path / str(cubic), params)[0])
    assert -90 < figures[0] < -40
    assert figures[1] - figures[0] == pytest.approx(6.02, abs=0.1)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(realmodel.ModelRunError):
        model.tone_distortion(tmp_path, tmp_path / "absent.txt")


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    realmodel.write_params(linear_params(amp_a3=1e-3), params)
    params.write_text(params.read_text().replace("amp_a3", "amp_a3 = "))
    with pytest.raises(realmodel.ModelRunError):
        model.tone_distortion(tmp_path, params)


# ============================================================================
# Agreement bench
# ============================================================================
def test_inline_drops_the_kit_and_keeps_the_rest(tmp_path):
    (tmp_path / "part.inc").write_text("R1 a b 1k\n.include deeper.inc\n")
    (tmp_path / "deeper.inc").write_text("C1 a 0 1p $ROOT\n")
    (tmp_path / "deck.sp").write_text("title\n.lib /kit/models.spice tt\n.include part.inc\n.end\n")
    text = agreement.inline(tmp_path / "deck.sp", root="/project")
    assert text.splitlines() == ["title", "R1 a b 1k", "C1 a 0 1p /project", ".end"]


def test_deck_sets_the_accuracy_and_includes_the_run():
    text = agreement.deck("/run/header.spice", "/run/cells.spice", accuracy=2)
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param d=0.1 a1k=0.2 a4k=0.4 accuracy=2" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_deck_takes_the_supply_from_the_header():
    lines = agreement.deck("/run/header.spice", "/run/cells.spice").splitlines()
    assert ".param fclk=60k clk_edge=2n vdrv_level={vdd}" in lines
    assert not any(line.lower().startswith(".param") and "vdd=" in line for line in lines)


@pytest.mark.parametrize("supply", ["", ".param vdd=1.8\n.param vdd=1.62\n"])
def test_deck_without_one_supply_fails(monkeypatch, tmp_path, supply):
    deck = tmp_path / "response.sp"
    deck.write_text(f"title\n{supply}.param d=0.1 accuracy=0\n.end\n")
    monkeypatch.setattr(agreement, "DECK", deck)
    with pytest.raises(agreement.AgreementError):
        agreement.deck("h", "n")


def test_deck_without_accuracy_fails(monkeypatch, tmp_path):
    deck = tmp_path / "response.sp"
    deck.write_text("title\n.param vdd=1.8\n.param d=0.1\n.end\n")
    monkeypatch.setattr(agreement, "DECK", deck)
    with pytest.raises(agreement.AgreementError):
        agreement.deck("h", "n")


def test_stimulus_is_the_response_deck_input():
    instants = np.array([0.0, 0.25e-3, 1.0 / 16e3])
    expected = [0.1, 0.1 + 0.2 * math.sin(math.pi / 2) + 0.4 * math.sin(2 * math.pi), 0.1
                + 0.2 * math.sin(2 * math.pi / 16) + 0.4 * math.sin(math.pi / 2)]
    assert agreement.stimulus(instants) == pytest.approx(expected, abs=1e-12)


def test_linear_model_reads_the_charge_model_gain(tmp_path):
    """The model side on ideal parameters reads what the charge model reads
    through the same fit, and both lie near the ideal -6.02 dB."""
    params = tmp_path / "params.txt"
    realmodel.write_params(linear_params(), params)
    instants = section.clock_times(170, FS)[0] + 1e-4
    release = instants[0] - 0.5 / FS
    fitted = agreement.model_side(tmp_path, params, instants, release)
    sections = [design.capacitors(1), design.capacitors(2)]
    reference = post.response_fit(instants, section.cascade(sections, agreement.stimulus(instants)), release)
    assert fitted["gain_1k_db"] == pytest.approx(reference["gain_1k_db"], abs=1e-6)
    assert fitted["gain_1k_db"] == pytest.approx(-6.02, abs=0.1)
