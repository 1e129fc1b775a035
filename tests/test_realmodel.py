# ----------------------------------------------------------------------------
# test_realmodel.py  real-number channel model against the charge model
# ----------------------------------------------------------------------------

import math
import re
import subprocess

import numpy as np
import pytest

from hogback import design, measure, realmodel, section

FS = 60e3
UNIT_C = 1e-13
SECTIONS = [design.capacitors(1), design.capacitors(2)]
SWITCHED = ("s01", "s21", "n02", "i12", "s22", "cr")
FLOATING = ("c2", "alpha")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return realmodel.build(tmp_path_factory.mktemp("build"))


def linear_params(**changes):
    """Ideal amplifiers and switches: no gain error, swing, slew or settling limit."""
    values = {"amp_a1": 0.0, "amp_a2": 0.0, "amp_a3": 0.0, "amp_swing": 1e3, "amp_gbw": 1e15,
              "amp_slew": 1e15, "unit_c": UNIT_C}
    for number, caps in enumerate(SECTIONS, 1):
        values.update({f"s{number}_{name}": value for name, value in caps.items()})
    values.update({name: 0.0 for name in realmodel.BRANCH + realmodel.FLOATING})
    values.update(changes)
    return values


def simulate(image, folder, values, freq, amplitude, periods):
    folder.mkdir(exist_ok=True)
    params = folder / "params.txt"
    realmodel.write_params(values, params)
    return realmodel.run(image, params, freq, amplitude, periods, folder)


# ============================================================================
# Linear charge model
# ============================================================================
def charge_section(caps, vin, gain_error=0.0, injected=None):
    """One section with linear amplifiers, phase by phase.

    Every virtual ground sits at -gain_error times its amplifier's output, and
    injected adds a charge per period (unit-volts) to what each switched
    branch delivers, to what C2 keeps at the end of ph2 (drawn from alpha's
    top plate) and to what alpha delivers in ph2. Returns the output at the
    end of each ph1 and the voltage that each branch samples in each period.
    """
    c1, s01, s21, c2, n02, alpha, beta, i12, s22, cr = (caps[name] for name in design.BRANCHES)
    extra = {name: np.zeros(len(vin)) for name in SWITCHED + FLOATING}
    extra.update(injected or {})

    def solve(total, feedback, charge):
        output = -charge / (feedback + gain_error * total)
        return output, -gain_error * output

    v1 = g1 = v2 = g2 = 0.0
    on_alpha = on_n02 = on_c2 = on_cr = 0.0
    out, sampled = [], {name: [] for name in SWITCHED + FLOATING}
    for n, x in enumerate(vin):
        # ph1
        out.append(solve(cr, cr, on_cr)[0])
        v1, g1 = solve(c1, c1, c1 * (g1 - v1))
        v2, g2 = solve(alpha + beta + n02, alpha + beta, on_alpha + on_n02 + n02 * x + extra["n02"][n])
        on_alpha, on_n02 = alpha * (g2 - v2) - extra["alpha"][n], n02 * (g2 - x)
        on_s01 = s01 * x - extra["s01"][n]
        on_i12 = -(i12 * v1 + extra["i12"][n])
        sampled["s01"].append(-x)
        sampled["n02"].append(x)
        sampled["i12"].append(v1)
        sampled["alpha"].append(v2)

        # ph2
        v2, g2 = solve(c2 + alpha + i12 + s22, c2 + s22, on_c2 + on_alpha + on_i12 + extra["s22"][n])
        on_c2, on_alpha = c2 * (g2 - v2) + extra["c2"][n], alpha * g2 - extra["c2"][n]
        v1, g1 = solve(c1 + s01 + s21, c1, c1 * (g1 - v1) + on_s01 + s21 * v2 + extra["s21"][n])
        on_cr = -(cr * v2 + extra["cr"][n])
        for name in ("s21", "s22", "cr", "c2"):
            sampled[name].append(v2)
    return np.array(out), {name: np.array(values) for name, values in sampled.items()}


def charge_cascade(vin, gain_error=0.0, cubic=0.0, branches=SWITCHED):
    """Channel output of the linear charge model.

    cubic (unit-volts per V^3) gives each of the branches the charge error
    cubic v^3 of the voltage v that it samples in the linear channel, carried
    to the output by the linear channel: a first-order prediction.
    """
    signal, injected = np.asarray(vin, dtype=float), []
    for caps in SECTIONS:
        signal, sampled = charge_section(caps, signal, gain_error)
        injected.append({name: cubic * sampled[name] ** 3 for name in branches})
    if not cubic:
        return signal

    signal = np.asarray(vin, dtype=float)
    for caps, charges in zip(SECTIONS, injected):
        signal = charge_section(caps, signal, gain_error, charges)[0]
    return signal


def test_charge_model_is_section_cascade():
    vin = 0.5 * np.sin(2 * math.pi * 1e3 * section.clock_times(300, FS)[0])
    assert np.abs(charge_cascade(vin) - section.cascade(SECTIONS, vin)).max() < 1e-12


# ============================================================================
# Linear channel
# ============================================================================
def test_linear_model_is_section_cascade(image, tmp_path):
    instants, vin, vout = simulate(image, tmp_path, linear_params(), 1e3, 0.5, 300)
    assert np.allclose(instants, section.clock_times(300, FS)[0], rtol=0, atol=1e-15)
    assert np.abs(vout - section.cascade(SECTIONS, vin)).max() < 1e-9 * 0.5
    assert np.abs(vout).max() > 0.1


def test_input_samples_run_as_the_sine(image, tmp_path):
    _, vin, vout = simulate(image, tmp_path / "sine", linear_params(), 1e3, 0.5, 300)
    params = tmp_path / "params.txt"
    realmodel.write_params(linear_params(), params)
    step = np.where(np.arange(300) < 150, 0.1, -0.1)
    _, vin_file, vout_file = realmodel.run_samples(image, params, vin + step, tmp_path / "file")
    assert np.array_equal(vin_file, vin + step)
    assert np.abs(vout_file - section.cascade(SECTIONS, vin + step)).max() < 1e-9 * 0.5
    assert np.abs(vout_file - vout).max() > 0.05


def test_garbled_input_samples_fail(image, tmp_path):
    params = tmp_path / "params.txt"
    realmodel.write_params(linear_params(), params)
    with pytest.raises(realmodel.ModelRunError):
        realmodel.run_samples(image, params, [0.1, float("nan"), 0.2], tmp_path)


def test_gain_at_1k(image, tmp_path):
    instants, vin, vout = simulate(image, tmp_path, linear_params(), 1e3, 0.5, 600)
    expected = design.cascade_response_db([1e3])[0]
    assert realmodel.gain_db(instants, vin, vout, 1e3, 240) == pytest.approx(expected, abs=0.01)


def test_finite_gain_shift(image, tmp_path):
    """section.py has no finite gain, so the shift is that of the linear
    charge model above with every virtual ground at -1e-4 of its output."""
    ideal = simulate(image, tmp_path / "ideal", linear_params(), 1e3, 0.5, 600)
    finite = simulate(image, tmp_path / "finite", linear_params(amp_a1=1e-4), 1e3, 0.5, 600)
    vin = ideal[1]
    shift = (realmodel.gain_db(*finite, 1e3, 240) - realmodel.gain_db(*ideal, 1e3, 240))
    expected = (realmodel.gain_db(ideal[0], vin, charge_cascade(vin, 1e-4), 1e3, 240)
                - realmodel.gain_db(ideal[0], vin, charge_cascade(vin), 1e3, 240))
    assert abs(expected) > 1e-3
    assert shift == pytest.approx(expected, rel=1e-3)


# ============================================================================
# Branch charge
# ============================================================================
def third_db(instants, vout, settle=300, samples=600):
    amplitudes = measure.harmonics(instants[settle:settle + samples], vout[settle:settle + samples], 200.0, 3)
    return measure.db(amplitudes[2] / amplitudes[0])


def test_cubic_branch_charge(image, tmp_path):
    q3 = 1e-17
    records = [simulate(image, tmp_path / str(scale), linear_params(branch_q3=scale * q3), 200.0, 0.5, 900)
               for scale in (1, 2)]
    instants, vin, vout = records[0]
    doubled = records[1][2]
    predicted = charge_cascade(vin, cubic=q3 / UNIT_C)
    assert third_db(instants, vout) == pytest.approx(third_db(instants, predicted), abs=0.5)
    assert third_db(instants, doubled) - third_db(instants, vout) == pytest.approx(20 * math.log10(2), abs=0.05)

    # The harmonic's level does not show the sign of the charge, the error
    # waveform does.
    error, expected = vout - charge_cascade(vin), predicted - charge_cascade(vin)
    assert np.abs(error - expected).max() < 0.01 * np.abs(expected).max()


# Alpha samples the charge amplifier's output of ph1, about 0.5 mV at the
# 200 Hz tone, so its cubic term must be far larger to show.
@pytest.mark.parametrize("name, q3", [("c2", 2e-17), ("alpha", 1e-8)])
def test_cubic_floating_charge(image, tmp_path, name, q3):
    records = [simulate(image, tmp_path / str(scale), linear_params(**{f"{name}_q3": scale * q3}), 200.0, 0.5, 900)
               for scale in (1, 2)]
    instants, vin, vout = records[0]
    doubled = records[1][2]
    linear = charge_cascade(vin)
    predicted = charge_cascade(vin, cubic=q3 / UNIT_C, branches=(name,))
    assert third_db(instants, vout) == pytest.approx(third_db(instants, predicted), abs=0.5)
    assert third_db(instants, doubled) - third_db(instants, vout) == pytest.approx(20 * math.log10(2), abs=0.05)
    error, expected = vout - linear, predicted - linear
    assert np.abs(error - expected).max() < 0.01 * np.abs(expected).max()


def test_swing_clips_the_output(image, tmp_path):
    _, _, vout = simulate(image, tmp_path, linear_params(amp_swing=0.05), 200.0, 0.5, 600)
    assert np.abs(vout).max() == pytest.approx(0.05, abs=1e-12)


# ============================================================================
# Amplifier settling and static solution
# ============================================================================
PHASE = 0.5 / FS - 20e-9

HELPER_BENCH = """
`timescale 1ns / 1fs
module helper_tb;
    real a1, a2, a3, gbw, slew, start, target, charge, vout;
    real caps [0:9];
    real amp [0:5];
    real none [0:3];
    section dut (
        .clk(1'b1), .vin(0.0), .vout(vout), .caps(caps), .amp(amp), .unit_c(1.0),
        .branch_q(none), .c2_q(none), .alpha_q(none)
    );
    initial begin
        foreach (caps[k]) caps[k] = 1.0;
        foreach (none[k]) none[k] = 0.0;
        if (!($value$plusargs("a1=%f", a1) && $value$plusargs("a2=%f", a2) && $value$plusargs("a3=%f", a3)
              && $value$plusargs("gbw=%f", gbw) && $value$plusargs("slew=%f", slew)
              && $value$plusargs("start=%f", start) && $value$plusargs("target=%f", target)
              && $value$plusargs("charge=%f", charge)))
            $fatal(1, "missing plusarg");
        amp[0] = a1;
        amp[1] = a2;
        amp[2] = a3;
        amp[3] = 1.0;
        amp[4] = gbw;
        amp[5] = slew;
        #1;
        $display("settle %.17e", dut.settle(start, target, 0.5));
        $display("balance %.17e", dut.balance("test", 3.0, 1.0, charge, 1'b0, 0.0));
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def helper(tmp_path_factory):
    folder = tmp_path_factory.mktemp("helper")
    (folder / "helper_tb.sv").write_text(HELPER_BENCH)
    image = folder / "helper.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(realmodel.SOURCES[0]), str(folder / "helper_tb.sv")],
                   check=True, capture_output=True, text=True)

    def call(a1=0.0, a2=0.0, a3=0.0, gbw=1e5, slew=1e12, start=0.0, target=1.0, charge=-0.3):
        arguments = dict(a1=a1, a2=a2, a3=a3, gbw=gbw, slew=slew, start=start, target=target, charge=charge)
        result = subprocess.run(["vvp", "-n", str(image), *(f"+{name}={value!r}" for name, value in arguments.items())],
                                capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout:
            raise realmodel.ModelRunError(result.stdout + result.stderr)
        return {name: float(value) for name, value in re.findall(r"^(\w+) (\S+)$", result.stdout, flags=re.M)}

    return call


def test_settles_exponentially(helper):
    tau = 1 / (2 * math.pi * 1e5 * 0.5)
    assert helper(start=0.2, target=-0.1)["settle"] == pytest.approx(-0.1 + 0.3 * math.exp(-PHASE / tau), rel=1e-12)


def test_slews_for_the_whole_phase(helper):
    assert helper(slew=1e4)["settle"] == pytest.approx(1e4 * PHASE, rel=1e-12)


def test_slews_then_settles(helper):
    tau = 1 / (2 * math.pi * 1e5 * 0.5)
    slewing = (1 - 2e5 * tau) / 2e5
    expected = 1 - 2e5 * tau * math.exp(-(PHASE - slewing) / tau)
    assert helper(slew=2e5)["settle"] == pytest.approx(expected, rel=1e-12)


def test_static_solution_balances_the_charge(helper):
    a1, a2, a3 = 1e-3, 0.02, 0.05
    v = helper(a1=a1, a2=a2, a3=a3)["balance"]
    assert 3 * -(a1 * v + a2 * v ** 2 + a3 * v ** 3) - v == pytest.approx(-0.3, abs=1e-13)
    assert abs(v - 0.3) > 1e-3


def test_static_solution_without_root_is_fatal(helper):
    with pytest.raises(realmodel.ModelRunError, match="does not converge"):
        helper(a2=1.0, charge=1.0)


# ============================================================================
# Readings
# ============================================================================
def tone_record(third, periods=900):
    instants = section.clock_times(periods, FS)[0]
    phase = 2 * math.pi * 200.0 * instants
    return instants, 0.1 + np.sin(phase) + third * np.sin(3 * phase + 0.3)


def test_distortion_of_known_third():
    instants, record = tone_record(1e-3)
    assert realmodel.distortion_db(instants, record, 200.0, 300) == pytest.approx(-60.0, abs=0.05)


def test_distortion_catches_double_third():
    instants, record = tone_record(2e-3)
    assert abs(realmodel.distortion_db(instants, record, 200.0, 300) + 60.0) > 5.0


def test_gain_of_known_ratio():
    instants, record = tone_record(0.0)
    assert realmodel.gain_db(instants, record, -0.5 * record, 200.0, 300) == pytest.approx(-6.0206, abs=1e-3)


def test_readings_reject_bad_records():
    instants, record = tone_record(1e-3)
    with pytest.raises(measure.MeasureError):
        realmodel.distortion_db(instants, record, 200.0, 850)
    with pytest.raises(measure.MeasureError):
        realmodel.distortion_db(instants[::-1], record, 200.0, 300)
    with pytest.raises(measure.MeasureError):
        realmodel.distortion_db(instants, np.where(instants > 0.01, np.nan, record), 200.0, 300)


# ============================================================================
# Parameter file
# ============================================================================
def test_params_round_trip(tmp_path):
    values = linear_params(amp_a1=1.1e-4, branch_q3=1e-17)
    realmodel.write_params(values, tmp_path / "params.txt", "corner tt")
    assert (tmp_path / "params.txt").read_text().startswith("# corner tt\n")
    assert realmodel.read_params(tmp_path / "params.txt") == values


def test_write_params_needs_every_name(tmp_path):
    values = linear_params()
    del values["s1_cr"]
    with pytest.raises(realmodel.ModelRunError):
        realmodel.write_params(values, tmp_path / "params.txt")
    with pytest.raises(realmodel.ModelRunError):
        realmodel.write_params(linear_params(amp_gbw=math.inf), tmp_path / "params.txt")


def broken_files(folder):
    realmodel.write_params(linear_params(), folder / "good.txt")
    lines = (folder / "good.txt").read_text().splitlines(keepends=True)
    texts = {
        "missing name": "".join(line for line in lines if not line.startswith("s2_beta ")),
        "missing last name": "".join(line for line in lines if not line.startswith("alpha_q3 ")),
        "repeated name": "".join(lines) + lines[0],
        "unknown name": "".join(lines) + "amp_a4 1.0\n",
        "garbled value": "".join(line if not line.startswith("amp_gbw ") else "amp_gbw 1e15x\n"
                                 for line in lines),
    }
    paths = {"missing file": folder / "absent.txt"}
    for case, text in texts.items():
        paths[case] = folder / (case.replace(" ", "_") + ".txt")
        paths[case].write_text(text)
    return paths


def test_comments_and_blank_lines_are_read(image, tmp_path):
    realmodel.write_params(linear_params(), tmp_path / "good.txt")
    text = "# channel parameters\n\n" + (tmp_path / "good.txt").read_text().replace("\n", "  # value\n", 1)
    (tmp_path / "commented.txt").write_text(text)
    assert realmodel.read_params(tmp_path / "commented.txt") == linear_params()
    instants, _, _ = realmodel.run(image, tmp_path / "commented.txt", 1e3, 0.5, 3, tmp_path)
    assert len(instants) == 3


@pytest.mark.parametrize("case", ["missing file", "missing name", "missing last name", "repeated name", "unknown name",
                                  "garbled value"])
def test_bad_parameter_file_fails(image, tmp_path, case):
    path = broken_files(tmp_path)[case]
    with pytest.raises(realmodel.ModelRunError, match="FATAL"):
        realmodel.run(image, path, 1e3, 0.5, 10, tmp_path / "run")
    with pytest.raises(realmodel.ModelRunError):
        realmodel.read_params(path)
