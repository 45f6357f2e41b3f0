"""Channel model and ladder tests"""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from channel import make_fit, make_ladder, rlgc, simulate

ROOT = Path(__file__).resolve().parents[1]

# ladder against the FFT of S21, pulse of 1 UI with 80 ps edges
PEAK_TOLERANCE = 0.03
CURSOR_TOLERANCE = 0.02
CENTRE_TOLERANCE = 25e-12


@pytest.fixture(scope="module")
def description():
    return rlgc.load_description()


def test_model_loss_and_trace_length(description):
    print("checking the RLGC loss of trace and package at 625 MHz")
    loss = rlgc.loss_db([625e6], description, pad=False)[0]
    assert loss == pytest.approx(2.0, abs=0.005)
    assert rlgc.solve_trace_length(description) == pytest.approx(description.trace.length, abs=1e-4)


# written against committed netlist, over the band the lane uses
BAND = "dec 20 10meg 5g"
SAME_DB = 0.01
SAME_DELAY = 1e-12


def phase_delay(f, transfer):
    return -np.unwrap(np.angle(transfer)) / (2 * np.pi * f)


def response_difference(written, committed, name):
    """Largest |S21| difference (dB) and phase-delay difference (s) of two channel netlists."""
    folder = simulate.BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "written.spice"
    netlist.write_text(written)
    f, new = simulate.ac(BAND, folder=folder / "written", netlist=netlist)
    f_old, old = simulate.ac(BAND, folder=folder / "committed", netlist=committed)
    assert np.array_equal(f, f_old)
    loss = np.max(np.abs(20 * np.log10(np.abs(new) / np.abs(old))))
    delay = np.max(np.abs(phase_delay(f, new) - phase_delay(f, old)))
    print(f"{name}: S21 within {loss:.2e} dB and {delay * 1e12:.3f} ps from 10 MHz to 5 GHz")
    return loss, delay


def assert_same_response(written, committed, name, stale):
    # Compare what the netlists do, since fitted digits move with the processor's floating point
    loss, delay = response_difference(written, committed, name)
    assert loss < SAME_DB, stale
    assert delay < SAME_DELAY, stale


def test_netlist_matches_description(description):
    print("checking that channel.spice behaves as the generator's output")
    assert_same_response(make_ladder.netlist_text(description), make_ladder.NETLIST, "same_ladder",
                         "channel/channel.spice is stale: rerun python -m channel.make_ladder")


def test_response_check_catches_a_longer_trace(description):
    print("a trace 1 % longer must differ from the committed ladder")
    longer = replace(description, trace=replace(description.trace, length=1.01 * description.trace.length))
    loss, delay = response_difference(make_ladder.netlist_text(longer), make_ladder.NETLIST, "longer_ladder")
    assert loss > SAME_DB or delay > SAME_DELAY


@pytest.fixture(scope="module")
def fitted(description):
    print("fitting the lines' S21 and S22")
    return make_fit.fit_lines(description)


def test_fit_netlist_matches_description(description, fitted):
    print("checking that channel_fit.spice behaves as the generator's output")
    assert_same_response(make_fit.netlist_text(fitted, description), make_fit.NETLIST, "same_fit",
                         "channel/channel_fit.spice is stale: rerun python -m channel.make_fit")


def test_fit_model_matches_s21(description, fitted):
    print("checking the fitted channel, bond wire and pad against S21 from DC to 20 GHz")
    f = np.concatenate([[0.0], np.logspace(4, np.log10(rlgc.F_MAX), 300)])
    error = np.abs(make_fit.model_s21(f, fitted, description) - rlgc.s21(f, description))
    print(f"largest S21 error {error.max():.2e}")
    assert error.max() < 1e-3
    assert fitted.delay == pytest.approx(rlgc.front_delay(description))


def test_fit_model_catches_a_missing_delay(description, fitted):
    # the fit without its delay, or with twice the pad, must be far off
    f = np.linspace(100e6, 5e9, 50)
    exact = rlgc.s21(f, description)
    early = make_fit.Model(0.0, fitted.s21, fitted.s22)
    assert np.max(np.abs(make_fit.model_s21(f, early, description) - exact)) > 0.5
    padded = replace(description, pad_capacitance=2 * description.pad_capacitance)
    assert np.max(np.abs(make_fit.model_s21(f, fitted, padded) - exact)) > 0.01


def test_rational_response_known_answer():
    print("checking a rational function with one real pole and one pair")
    pole, pair = -2e9, complex(-1e9, 5e9)
    rational = make_fit.Rational(np.array([pole, pair]), np.array([3e9, complex(1e9, 2e9)]), 0.25, 0.0)
    f = np.array([0.0, 1e8, 1e9])
    s = 2j * np.pi * f
    expected = (0.25 + 3e9 / (s - pole) + complex(1e9, 2e9) / (s - pair)
                + complex(1e9, -2e9) / (s - np.conj(pair)))
    assert np.allclose(rational.response(f), expected)


NETLISTS = {"ladder": make_ladder.NETLIST, "fit": make_fit.NETLIST}


@pytest.mark.parametrize("kind", sorted(NETLISTS))
def test_channel_ac_loss(kind):
    # Differential S21 in 50 ohm a side: 50 ohm sources, 50 ohm loads, pads included
    print(f"running ngspice .ac of the {kind} channel at 625 MHz")
    f, transfer = simulate.ac("lin 1 625meg 625meg", folder=simulate.BUILD / f"test_ac_{kind}",
                              netlist=NETLISTS[kind])
    loss = -20 * np.log10(np.abs(transfer[0]))
    print(f"{kind} loss at 625 MHz {loss:.3f} dB")
    assert loss == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("kind", sorted(NETLISTS))
def test_channel_pulse_matches_fft(description, kind):
    print(f"running the {kind} channel's pulse response in ngspice")
    t_ladder, ladder = simulate.pulse(start=1e-9, folder=simulate.BUILD / f"test_pulse_{kind}",
                                      netlist=NETLISTS[kind])
    t_model, model = rlgc.pulse_response(description, start=1e-9)
    centre_ladder, cursors_ladder = rlgc.cursors(t_ladder, ladder)
    centre_model, cursors_model = rlgc.cursors(t_model, model)
    peak_ladder, peak_model = ladder.max(), model.max()
    print(f"peak {peak_ladder:.4f} against {peak_model:.4f}, "
          f"centre {centre_ladder * 1e12:.1f} ps against {centre_model * 1e12:.1f} ps")
    assert peak_ladder == pytest.approx(peak_model, rel=PEAK_TOLERANCE)
    assert centre_ladder == pytest.approx(centre_model, abs=CENTRE_TOLERANCE)
    error = np.abs(cursors_ladder - cursors_model) / peak_model
    print("cursor error / peak " + " ".join(f"{value:.4f}" for value in error))
    assert np.all(error < CURSOR_TOLERANCE)


def test_vector_fit_pulse(description):
    print("checking the vector fit against the FFT of S21")
    fit = rlgc.fit_channel(description)
    t, model = rlgc.pulse_response(description)
    _, fitted = rlgc.pulse_response(description, response=fit.response)
    assert fit.fit.get_rms_error() < 1e-3
    assert np.max(np.abs(fitted - model)) < 1e-3 * model.max()


GOOD = rlgc.DESCRIPTION.read_text()


@pytest.mark.parametrize("text, message", [
    ("[trace\nlength = 1", "not valid TOML"),
    (GOOD.replace("r_skin = 61.8", ""), "has no r_skin"),
    (GOOD.replace("r_skin = 61.8", "r_skin = \"61.8\""), "is not a number"),
    (GOOD.replace("r_skin = 61.8", "r_skin = -61.8"), "must be finite"),
    (GOOD.replace("r_skin = 61.8", "r_skin = nan"), "must be finite"),
    (GOOD.replace("r_skin = 61.8", "r_skin = 61.8\nr_skn = 1"), "unknown keys"),
    (GOOD.replace("[pad]", "[pads]"), "unknown sections"),
    (GOOD.replace("length = 0.3164", "length = 0"), "must be > 0"),
])
def test_garbled_description_fails(text, message):
    with pytest.raises(rlgc.ChannelError, match=message):
        rlgc.parse_description(text)


def test_missing_description_fails():
    folder = simulate.BUILD / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    with pytest.raises(rlgc.ChannelError, match="not found"):
        rlgc.load_description(folder / "missing.toml")

    # the generator stops without writing
    output = folder / "channel.spice"
    output.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "-m", "channel.make_ladder",
                             "--description", str(folder / "missing.toml"),
                             "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not output.exists()


def test_fit_generator_refuses_a_missing_description():
    folder = simulate.BUILD / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "channel_fit.spice"
    output.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "-m", "channel.make_fit",
                             "--description", str(folder / "missing.toml"),
                             "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not output.exists()
