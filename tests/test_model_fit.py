import numpy as np
import pytest

from measure import model_fit as mf

F0 = 2e6
FREQS = np.logspace(5, 8.5, 71)


def s(freqs=FREQS):
    return 2j * np.pi * freqs


# phasor and second_harmonic_ratio

def test_phasor_known_tone():
    t = np.linspace(0, 3e-6, 6001)
    v = 0.2 + 1.5 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.03 * np.cos(4 * np.pi * F0 * t - 1.1)
    first = mf.phasor(t, v, F0, 1, 4)
    second = mf.phasor(t, v, F0, 2, 4)
    assert abs(first) == pytest.approx(1.5, rel=1e-3)
    assert np.angle(first) == pytest.approx(0.4, abs=1e-3)
    assert abs(second) == pytest.approx(0.03, rel=1e-2)


def test_phasor_needs_whole_cycles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="fewer than the 4"):
        mf.phasor(t, np.sin(2 * np.pi * F0 * t), F0, 1, 4)
    with pytest.raises(ValueError, match="positive integer"):
        mf.phasor(t, np.sin(2 * np.pi * F0 * t), F0, 0, 1)


def test_second_harmonic_ratio_ignores_delay():
    theta = 2 * np.pi * np.arange(512) / 512
    ratios = []
    for delay in (0.0, 0.7, 2.9):
        x = theta + delay
        v = np.cos(x) + 0.02 * np.cos(2 * x + 0.5)
        first = 2 * np.mean(v * np.exp(-1j * theta))
        second = 2 * np.mean(v * np.exp(-2j * theta))
        ratios.append(mf.second_harmonic_ratio(first, second))
    assert np.allclose(ratios, 0.02 * np.exp(0.5j), atol=1e-9)
    with pytest.raises(ValueError, match="zero"):
        mf.second_harmonic_ratio(0, 1)


# small-signal fits, each against a response of known parameters

def test_transconductance_fit():
    current = 1.3e-3 / (1 + s() * 3.2e-9)
    gm, tau = mf.transconductance(FREQS, current)
    assert gm == pytest.approx(1.3e-3, rel=1e-4)
    assert tau == pytest.approx(3.2e-9, rel=1e-3)


def test_input_capacitance_split():
    omega = 2 * np.pi * FREQS
    to_ground, between, drive = 0.4e-12, 0.6e-12, 0.5
    diff = -1j * omega * (to_ground * drive + between * 2 * drive)
    common = -1j * omega * to_ground * drive
    assert mf.input_capacitance(FREQS, diff, common, drive) == pytest.approx((to_ground, between), rel=1e-6)

    # at twice the drive the same currents mean half the capacitance
    assert mf.input_capacitance(FREQS, diff, common, 2 * drive) == pytest.approx((to_ground / 2, between / 2),
                                                                                 rel=1e-6)

    # swapped records give a negative capacitance between the inputs
    with pytest.raises(ValueError, match="between them"):
        mf.input_capacitance(FREQS, common, diff, drive)


def test_output_limit_either_sign():
    vid = np.linspace(-0.3, 0.3, 121)
    for sign in (1, -1):
        current = sign * 110e-6 * np.tanh(1.3e-3 * vid / 110e-6) + 1e-9
        assert mf.output_limit(vid, current, 1.3e-3) == pytest.approx(110e-6, rel=1e-3)
    with pytest.raises(ValueError, match="cross zero"):
        mf.output_limit(vid + 1, vid, 1e-3)


def test_feedback_network_fit():
    r1, r2, source = 9.5e3, 100e3, 500.0
    lead, body, stray = 0.26e-12, 3.7e-18, 0.01e-12
    beta, forward = mf.network_response(FREQS, r1, r2, lead, body, stray, source)
    fitted = mf.feedback_network(FREQS, beta, forward, r1, r2, source)
    assert fitted[0] == pytest.approx(lead, rel=1e-3)
    assert fitted[1] == pytest.approx(body, rel=1e-3)
    assert fitted[2] == pytest.approx(stray, rel=1e-2, abs=1e-16)


def test_network_response_limits():
    r1, r2, source = 9.5e3, 100e3, 500.0
    beta, forward = mf.network_response([1.0, 1e9], r1, r2, 0.26e-12, 0.0, 0.0, source)

    # resistive at low frequency, the lead capacitor alone at high frequency
    assert beta[0] == pytest.approx((r1 + source) / (r1 + source + r2), rel=1e-6)
    assert forward[0] == pytest.approx(r2 / (r1 + source + r2), rel=1e-6)
    assert abs(beta[1]) == pytest.approx(1.0, abs=1e-2)


def test_node_x_fit():
    rx, cx, tau = 740e3, 2.0e-12, 6.4e-9
    impedance = -rx / (1 + s() * rx * cx) / (1 + s() * tau)
    fitted = mf.node_x(FREQS, impedance)
    assert fitted == pytest.approx((rx, cx, tau), rel=1e-3)


def test_node_x_rejects_wrong_sign():
    rx, cx, tau = 740e3, 2.0e-12, 6.4e-9
    impedance = rx / (1 + s() * rx * cx) / (1 + s() * tau)
    with pytest.raises(ValueError):
        mf.node_x(FREQS, impedance)


def test_follower_fit():
    g0, ro, rload, cload = 0.96, 112.0, 1000.0, 20e-12
    parallel = ro * rload / (ro + rload)
    gain = g0 * rload / (rload + ro) / (1 + s() * parallel * cload)
    assert mf.follower(FREQS, gain, rload, cload) == pytest.approx((g0, ro), rel=1e-4)


def test_garbled_response_fails():
    with pytest.raises(ValueError, match="NaN"):
        mf.node_x(FREQS, np.full(FREQS.size, np.nan, dtype=complex))
    with pytest.raises(ValueError, match="one complex value"):
        mf.follower(FREQS, np.ones(3), 1000, 20e-12)


# follower curve and its describing function

def test_describing_function_limits():
    small = mf.describing_function(1e-4, 0.9, 1.1, 0.2)[0].real / 1e-4
    large = mf.describing_function(50.0, 0.9, 1.1, 0.2)[0].real / 50.0
    assert small == pytest.approx(0.9, rel=1e-3)
    assert large == pytest.approx(1.1, rel=1e-2)


def test_follower_gain_curve_recovers_parameters():
    amplitudes = np.array([0.1, 0.3, 0.6, 0.9, 1.2])
    gains = [mf.describing_function(a, 0.95, 1.02, 0.17)[0].real / a for a in amplitudes]
    g1, vd = mf.follower_gain_curve(amplitudes, gains, 0.95)
    assert g1 == pytest.approx(1.02, rel=1e-3)
    assert vd == pytest.approx(0.17, rel=1e-2)


# node X asymmetry

def test_capacitance_asymmetry_from_simulated_node():
    # node X of 2 pF, 0.2 pF larger rising than falling, under a sine current
    cx, dcx = 2e-12, 0.2e-12
    points = 4096
    theta = 2 * np.pi * np.arange(8 * points) / points
    current = np.sin(theta)
    rate = current / np.where(current >= 0, cx + dcx / 2, cx - dcx / 2)
    rate -= rate.mean()
    v = np.cumsum(rate)[-points:]
    first = 2 * np.mean(v * np.exp(-1j * theta[:points]))
    second = 2 * np.mean(v * np.exp(-2j * theta[:points]))
    ratio = mf.second_harmonic_ratio(first, second)
    assert mf.capacitance_asymmetry(ratio, cx) == pytest.approx(dcx, rel=0.02)
    assert mf.capacitance_asymmetry(-ratio, cx) == pytest.approx(-dcx, rel=0.02)


# follower output stage

def sine_record(amplitude=1.0, cycles=5, points=400):
    t = np.arange(cycles * points + 1) / (points * F0)
    return t, amplitude * np.cos(2 * np.pi * F0 * t)


def test_follower_output_linear_case():
    t, x = sine_record(0.5)
    out = mf.follower_output(t, x, 0.95, 0.95, 0.2, 0.0, 110.0, 0.0, 1000.0, 20e-12)
    expected = 0.95 * 0.5 * mf.load_divider(F0, 110.0, 1000.0, 20e-12)
    measured = mf.phasor(t, out, F0, 1, 4)
    assert abs(measured) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(measured) == pytest.approx(np.angle(expected), abs=2e-3)
    assert abs(mf.phasor(t, out, F0, 2, 4)) < 1e-5


def test_follower_asymmetry_recovers_both_signs():
    t, x = sine_record(1.1)
    for dg, dro in ((-0.03, -0.6), (0.02, 0.4)):
        out = mf.follower_output(t, x, 0.96, 1.02, 0.17, dg, 112.0, dro, 1000.0, 20e-12)
        fitted = mf.follower_asymmetry(t, x, out, F0, 4, 0.96, 1.02, 0.17, 112.0, 1000.0, 20e-12)
        assert fitted == pytest.approx((dg, dro), rel=0.02, abs=2e-4)


def test_follower_asymmetry_rejects_garbled_record():
    t, x = sine_record(1.1)
    with pytest.raises(ValueError, match="points"):
        mf.follower_asymmetry(t, x, x[:10], F0, 4, 0.96, 1.02, 0.17, 112.0, 1000.0, 20e-12)
