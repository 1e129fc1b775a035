# ----------------------------------------------------------------------------
# test_noise.py  output noise estimate
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from hogback import design, noise, section
from hogback.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = [design.capacitors(1), design.capacitors(2)]
KELVIN = 300.0
UNIT = 0.1e-12
IN_BAND = (20e3 - 20.0) / 30e3


def _quiet_spectra(**loud):
    """Virtual-ground sweeps: loud ones given by key, the rest negligible."""
    freqs = np.geomspace(1.0, 10e9, 201)
    spectra = {key: (freqs, np.full(len(freqs), 1e-40)) for key in noise.POSITIONS.values()}
    for position, psd in loud.items():
        spectra[noise.POSITIONS[position]] = (freqs, psd(freqs))
    return spectra


# ============================================================================
# Charge equations
# ============================================================================
def test_noiseless_channel_is_the_section_model():
    vin = np.random.default_rng(3).normal(size=300)
    a, b, c, d, inputs = noise.state_space(SECTIONS)
    state, out = np.zeros(len(a)), []
    for value in vin:
        drive = np.zeros(len(inputs))
        drive[0] = value
        out.append(c @ state + d @ drive)
        state = a @ state + b @ drive
    assert np.allclose(out, section.cascade(SECTIONS, vin), atol=1e-12)


def test_amplifier_dc_gains_are_the_offset_gains():
    # a constant virtual-ground voltage in both phases is an offset
    gains = noise.transfers(SECTIONS, [1e-6])
    finals = [final for final, _ in section.offset_settling(SECTIONS)]
    got = [sum(gains[(index, sample)][0] for sample in samples).real
           for index in range(2) for samples in noise.AMPLIFIERS.values()]
    assert got == pytest.approx(finals, abs=1e-6)


def test_unknown_source_fails():
    with pytest.raises(NoiseError):
        noise.section_step(SECTIONS[0], (0.0,) * 6, 0.0, {"s01_ph3": 1.0})


# ============================================================================
# kT/C
# ============================================================================
def test_ktc_counts_both_sides():
    assert noise.ktc_variance(1.0, UNIT, KELVIN) == pytest.approx(2 * 1.380649e-23 * KELVIN / UNIT)


def test_alpha_beta_loop_is_the_series_capacitance():
    caps = SECTIONS[0]
    expected = caps["alpha"] * caps["beta"] / (caps["alpha"] + caps["beta"])
    assert noise.branch_units(caps, "alpha_beta_ph1") == pytest.approx(expected)


def test_last_resampler_capacitor_by_hand():
    # Cr of section 2 is 4 units, 0.4 pF, and its charge is the held output
    # (gain 1, delayed one period), so the output gets 2 kT/Cr = 2.0710e-8 V^2
    # as white samples over 0 to 30 kHz, 19980/30000 of it in the band:
    # 117.44 uVrms. A factor of 2 in kT/C or in Cr reads 166 or 83 uVrms.
    powers = noise.estimate(SECTIONS, UNIT, KELVIN)
    assert SECTIONS[1]["cr"] == 4.0
    assert 1e6 * math.sqrt(powers[(1, "cr_ph2")]) == pytest.approx(117.44, abs=0.01)


def test_ktc_falls_with_the_unit_capacitor():
    small = noise.summary(noise.estimate(SECTIONS, UNIT, KELVIN))[1]
    large = noise.summary(noise.estimate(SECTIONS, 2 * UNIT, KELVIN))[1]
    assert small / large == pytest.approx(math.sqrt(2), rel=1e-9)


# ============================================================================
# Band and folding
# ============================================================================
def test_band_power_of_white_noise():
    freqs = noise.band_grid()
    assert noise.band_power(freqs, np.full(len(freqs), 3e-15)) == pytest.approx(3e-15 * 19980, rel=1e-12)


def test_band_power_fails_on_bad_input():
    with pytest.raises(NoiseError):
        noise.band_power([20.0, 10.0], [1.0, 1.0])
    with pytest.raises(NoiseError):
        noise.band_power([20.0, 30.0], [1.0, float("nan")])


def test_power_law_integral_is_exact_for_power_laws():
    freqs = np.geomspace(1.0, 1e6, 61)
    assert noise.power_law_integral(freqs, 1e-12 / freqs) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)
    assert noise.power_law_integral(freqs, np.full(61, 2e-15), start=1e3) == pytest.approx(2e-15 * (1e6 - 1e3))


def test_white_amplifier_at_the_last_resampler():
    # 1e-15 V^2/Hz flat to 10 GHz at section 2's resampler, which reaches the
    # output with gain 1: 1e-5 V^2 per sample, 19980/30000 of it in the band,
    # 2580.7 uVrms
    spectra = _quiet_spectra(s2resph1=lambda f: np.full(len(f), 1e-15))
    powers = noise.estimate(SECTIONS, UNIT, KELVIN, spectra)
    assert 1e6 * math.sqrt(powers[(1, "res")]) == pytest.approx(1e6 * math.sqrt(1e-5 * IN_BAND), rel=2e-3)


def test_flicker_noise_enters_at_the_offset_gain():
    # noise below half the clock only, at section 1's first integrator, whose
    # offset reaches the output times -2: the output PSD at 20 Hz is 4 S
    spectra = _quiet_spectra(s1int1ph1=lambda f: np.where(f < 30e3, 1e-12, 1e-40),
                             s1int1ph2=lambda f: np.where(f < 30e3, 1e-12, 1e-40))
    freqs = np.array([20.0])
    gains = noise.transfers(SECTIONS, freqs)
    psd = noise.amp_psd(SECTIONS, gains, freqs, spectra)[(0, "int1")]
    assert psd[0] == pytest.approx(4e-12, rel=0.01)


def test_missing_spectrum_fails():
    spectra = _quiet_spectra()
    del spectra[(0, "int2_ph2")]
    with pytest.raises(NoiseError):
        noise.estimate(SECTIONS, UNIT, KELVIN, spectra)


def test_nan_figure_fails():
    with pytest.raises(NoiseError):
        noise.summary({(0, "s01_ph1"): float("nan")})


# ============================================================================
# ngspice output
# ============================================================================
TOTALS = """\
onoise_total = 3.000000e-08
onoise_total.m.xamp_p.x0.msky130_fd_pr__nfet_01v8 = 2.000000e-08
onoise_total.m.xamp_p.x0.msky130_fd_pr__nfet_01v8.id = 1.500000e-08
onoise_total.m.xamp_p.x0.msky130_fd_pr__nfet_01v8.1overf = 5.000000e-09
onoise_total_r.xamp_p.x23.x0.rbody = 9.000000e-09
onoise_total_r.xamp_p.x23.x0.rbody_thermal = 9.000000e-09
onoise_total_r.xamp_p.x23.x0.rhead = 1.000000e-09
onoise_total_r.xamp_p.x23.x0.rhead_thermal = 1.000000e-09
"""

AMP = """\
.subckt amp vdd vss inp inn
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X23 c d vss sky130_fd_pr__res_high_po_0p35 l=40
C1 a vss 1f
.ends amp
"""


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_devices_are_summed_without_their_generators(tmp_path):
    sources = noise.source_totals(noise.read_totals(_write(tmp_path, "totals.txt", TOTALS)))
    devices = noise.by_device(sources, noise.leaf_devices(AMP), "xamp_p")
    assert devices == pytest.approx({"x0": 2e-8, "x23": 1e-8})
    assert noise.check_devices(devices, noise.leaf_devices(AMP)) == [("x23", pytest.approx(1e-8))]


def test_silent_poly_resistor_fails(tmp_path):
    text = TOTALS.replace("9.000000e-09", "0.000000e+00").replace("1.000000e-09", "0.000000e+00")
    text = text.replace("onoise_total = 3.000000e-08", "onoise_total = 2.000000e-08")
    sources = noise.source_totals(noise.read_totals(_write(tmp_path, "totals.txt", text)))
    leaves = noise.leaf_devices(AMP)
    with pytest.raises(NoiseError, match="poly resistor x23"):
        noise.check_devices(noise.by_device(sources, leaves, "xamp_p"), leaves)


def test_thick_oxide_nfet_fails():
    leaves = noise.leaf_devices(AMP.replace("X0 a b vss vss sky130_fd_pr__nfet_01v8", "X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5"))
    with pytest.raises(NoiseError, match="nfet_g5v0d10v5"):
        noise.check_devices({"x0": 1e-8, "x23": 1e-8}, leaves)


def test_negative_noise_fails(tmp_path):
    text = TOTALS.replace("id = 1.500000e-08", "id = -1.500000e-08")
    with pytest.raises(NoiseError, match="negative"):
        noise.source_totals(noise.read_totals(_write(tmp_path, "totals.txt", text)))


def test_sources_that_miss_the_total_fail(tmp_path):
    text = TOTALS.replace("onoise_total = 3.000000e-08", "onoise_total = 6.000000e-08")
    with pytest.raises(NoiseError):
        noise.source_totals(noise.read_totals(_write(tmp_path, "totals.txt", text)))


@pytest.mark.parametrize("text", [
    "",
    TOTALS.replace("onoise_total = 3.000000e-08\n", ""),
    TOTALS.replace("= 2.000000e-08", "= 2.0e-0x"),
    TOTALS.replace("= 2.000000e-08", "= nan"),
    TOTALS.replace("= 2.000000e-08", "2.000000e-08"),
    "onoise_total = 3.000000e-08\n",
])
def test_garbled_totals_fail(tmp_path, text):
    with pytest.raises(NoiseError):
        noise.read_totals(_write(tmp_path, "totals.txt", text))


def test_missing_totals_fail(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_totals(tmp_path / "totals.txt")


def _sweep(freqs, psd):
    return "".join(f" {f:.6e}  {p:.6e}\n" for f, p in zip(freqs, psd))


def test_spectrum_is_read(tmp_path):
    freqs = np.geomspace(1.0, 10e9, 201)
    got_freqs, got_psd = noise.read_spectrum(_write(tmp_path, "spectrum.txt", _sweep(freqs, 1e-14 / freqs)))
    assert got_freqs == pytest.approx(freqs, rel=1e-6)
    assert got_psd == pytest.approx(1e-14 / freqs, rel=1e-6)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "zero", "words"])
def test_garbled_spectrum_fails(tmp_path, case):
    freqs = np.geomspace(1.0, 10e9, 201)
    psd = np.full(len(freqs), 1e-15)
    text = {
        "empty": "",
        "nan": _sweep(freqs, psd).replace("1.000000e-15", "nan", 1),
        "short": _sweep(freqs[:150], psd[:150]),
        "zero": _sweep(freqs, np.where(freqs > 1e3, 0.0, psd)),
        "words": _sweep(freqs, psd) + " 2e10 noise\n",
    }[case]
    with pytest.raises(NoiseError):
        noise.read_spectrum(_write(tmp_path, "spectrum.txt", text))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "spectrum.txt")


def test_unit_capacitor_is_read():
    assert noise.read_unit("unit_farad = 9.996980e-14\n") == pytest.approx(99.9698e-15)
    for text in ("", "unit_farad = 9.9e-12\n", "unit_farad = nan\n", "unit_farad = x\n"):
        with pytest.raises(NoiseError):
            noise.read_unit(text)


# ============================================================================
# Decks
# ============================================================================
def test_amp_deck_keeps_one_position():
    deck = noise.amp_deck((ROOT / "benches" / "loop.sp").read_text(), "s1int1ph2", "/run/amp_loop.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("noise at the virtual ground")
    assert ".include /run/amp_loop.spice" in lines
    assert any(line.startswith("xamp_s1int1ph2 ") for line in lines)
    assert not any("s1int1ph1" in line or "s2int1ph2" in line for line in lines)
    assert not any(line.lower().startswith("iprobe") for line in lines)
    probe = next(line for line in lines if line.startswith("vprobep_s1int1ph2"))
    assert probe.split()[-2:] == ["ac", "1"]
    assert "noise v(inp_s1int1ph2,inn_s1int1ph2) vprobep_s1int1ph2 dec 20 1 10g 1" in lines
    assert "set num_threads=1" in lines
    assert "klu" not in deck.lower()


def test_amp_deck_of_an_unknown_position_fails():
    with pytest.raises(NoiseError):
        noise.amp_deck((ROOT / "benches" / "loop.sp").read_text(), "s3int1ph1", "/run/amp_loop.spice")


def test_every_position_is_in_loop_sp():
    text = (ROOT / "benches" / "loop.sp").read_text()
    for position in noise.POSITIONS:
        assert f"xamp_{position} " in noise.amp_deck(text, position, "/run/amp_loop.spice")


def test_unit_deck_drives_the_s01_branch():
    netlist = ".subckt caparray1 c1p_t c1p_b s01p_t s01p_b\n.ends caparray1\n"
    deck = noise.unit_deck(netlist, "/h.spice", "/n.spice")
    assert "xcaps 0 0 drive 0 caparray1" in deck.splitlines()
    with pytest.raises(NoiseError):
        noise.unit_deck(".subckt amp a b\n.ends amp\n", "/h.spice", "/n.spice")
