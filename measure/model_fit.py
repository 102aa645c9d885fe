import numbers

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from .checks import as_axis, as_number, as_trace, as_vector

SAMPLES_PER_CYCLE = 256
DF_POINTS = 1024


def _complex_trace(freqs, values, name):
    freqs = as_axis(freqs, "freqs")
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size != freqs.size:
        raise ValueError(f"{name} must hold one complex value for each of the {freqs.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(values == 0):
        raise ValueError(f"{name} holds a zero")
    return freqs, values


def _band(freqs, low, high):
    inside = (freqs >= low) & (freqs <= high)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 frequencies between {low:.6g} and {high:.6g} Hz")
    return inside


def _relative_fit(function, start, freqs, values):
    def residual(parameters):
        error = function(parameters, freqs) / values - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, x_scale="jac")
    if not result.success:
        raise ValueError(f"the fit did not converge: {result.message}")
    return result.x, float(np.abs(residual(result.x)).max())


def phasor(t, v, f, harmonic, cycles):
    """Complex amplitude of harmonic k of f over the last whole cycles of the record.

    A record v = A cos(2 pi k f t + phi) gives A exp(j phi).
    """
    t, v = as_trace(t, v)
    f = as_number(f, "f", positive=True)
    for name, value in (("harmonic", harmonic), ("cycles", cycles)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 1:
            raise ValueError(f"{name} must be a positive integer, got {value!r}")
    span = cycles / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"the record holds {(t[-1] - t[0]) * f:.3g} cycles of {f:.6g} Hz, "
                         f"fewer than the {cycles} requested")
    count = cycles * SAMPLES_PER_CYCLE
    grid = t[-1] - span + span / count * np.arange(count)
    samples = np.interp(grid, t, v)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * harmonic * f * grid)))


def second_harmonic_ratio(first, second):
    """Second harmonic against the first, referred to the first one's phase.

    For v = a cos(x) + b cos(2 x + psi) the result is (b / a) exp(j psi), whatever
    the phase of x, so records with different delays can be compared.
    """
    if first == 0:
        raise ValueError("the first harmonic is zero")
    return second / first * (abs(first) / first)


def transconductance(freqs, current, low=100e3, high=30e6):
    """gm and the time constant of one pole fitted to the output current for 1 V differential."""
    freqs, current = _complex_trace(freqs, current, "current")
    band = _band(freqs, low, high)

    def response(parameters, f):
        gm, tau = parameters
        return gm / (1 + 2j * np.pi * f * tau * 1e-9)

    start = [abs(current[band][0]), 1.0]
    (gm, tau_ns), _ = _relative_fit(response, start, freqs[band], current[band])
    if gm <= 0 or tau_ns <= 0:
        raise ValueError(f"the fit gave gm {gm:.4g} S and tau {tau_ns:.4g} ns")
    return gm, tau_ns * 1e-9


def input_capacitance(freqs, current_diff, current_cm, drive, low=100e3, high=10e6):
    """Capacitance of each input to ground and between the inputs.

    current_diff is the current into one input with the inputs driven at +drive
    and -drive, current_cm the same with both at +drive; both in the source's
    sign, so a capacitance draws -j w C.
    """
    freqs, current_diff = _complex_trace(freqs, current_diff, "current_diff")
    current_cm = _complex_trace(freqs, current_cm, "current_cm")[1]
    drive = as_number(drive, "drive", positive=True)
    band = _band(freqs, low, high)
    omega = 2 * np.pi * freqs[band]
    to_ground = float(np.median(-current_cm[band].imag / omega)) / drive
    total = float(np.median(-current_diff[band].imag / omega))
    between = (total - drive * to_ground) / (2 * drive)
    if to_ground <= 0 or between <= 0:
        raise ValueError(f"the inputs show {to_ground:.4g} F to ground and {between:.4g} F between them")
    return to_ground, between


def output_limit(vid, iout, gm):
    """Largest output current of a tanh fitted to the transfer curve, gm fixed."""
    vid, iout = as_trace(vid, iout, "iout", axis="vid")
    gm = as_number(gm, "gm", positive=True)
    if vid[0] >= 0 or vid[-1] <= 0:
        raise ValueError("the sweep must cross zero")
    offset = np.interp(0.0, vid, iout)
    swing = iout - offset
    if swing[-1] * swing[0] >= 0 or abs(swing).max() == 0:
        raise ValueError("the output current does not change sign across the sweep")
    sign = np.sign(swing[-1] - swing[0])

    def residual(parameters):
        limit = parameters[0]
        return (limit * np.tanh(gm * vid / limit) - sign * swing) / abs(swing).max()

    start = [abs(swing).max()]
    result = least_squares(residual, start, bounds=([1e-9], [np.inf]))
    return float(result.x[0])


R1_SECTIONS = 2
R2_SECTIONS = 4


def network_response(freqs, r1, r2, lead, body, stray, source):
    """Transfers of one half of the feedback network, with its resistors as RC lines.

    Each resistor is cut into sections with its body capacitance (body farads
    per ohm) shared between their ends, R2 carries the lead capacitor end to
    end, and the summing node has stray capacitance. Returns V(sum)/V(out) with
    the source end of R1 grounded through source, and V(sum)/V(source) with
    OUT grounded.
    """
    freqs = as_axis(freqs, "freqs")
    chain = [r1 / R1_SECTIONS] * R1_SECTIONS + [r2 / R2_SECTIONS] * R2_SECTIONS
    size = len(chain)
    summing = R1_SECTIONS
    beta, forward = [], []
    for f in freqs:
        s = 2j * np.pi * f

        # nodes 0 to size - 1 run from the source end of R1 to the last inner node of R2
        matrix = np.zeros((size, size), dtype=complex)
        to_out = np.zeros(size, dtype=complex)
        to_source = np.zeros(size, dtype=complex)
        matrix[0, 0] += 1 / source
        to_source[0] = 1 / source
        for index, resistance in enumerate(chain):
            matrix[index, index] += 1 / resistance + s * body * resistance / 2
            if index + 1 < size:
                matrix[index + 1, index + 1] += 1 / resistance + s * body * resistance / 2
                matrix[index, index + 1] -= 1 / resistance
                matrix[index + 1, index] -= 1 / resistance
            else:
                to_out[index] += 1 / resistance
        matrix[summing, summing] += s * (lead + stray)
        to_out[summing] += s * lead
        beta.append(np.linalg.solve(matrix, to_out)[summing])
        forward.append(np.linalg.solve(matrix, to_source)[summing])
    return np.array(beta), np.array(forward)


def feedback_network(freqs, beta, forward, r1, r2, source, low=300e3, high=120e6):
    """Lead capacitance across R2, body capacitance of the resistors and stray at the summing node.

    beta is V(VIN)/V(OUT) with the source end of R1 grounded through source,
    forward is V(VIN)/V(source) with OUT grounded; the summing node is
    otherwise open.
    """
    freqs, beta = _complex_trace(freqs, beta, "beta")
    forward = _complex_trace(freqs, forward, "forward")[1]
    for name, value in (("r1", r1), ("r2", r2), ("source", source)):
        as_number(value, name, positive=True)
    band = _band(freqs, low, high)
    measured = np.concatenate([beta[band], forward[band]])

    def residual(parameters):
        lead, body, stray = parameters[0] * 1e-12, parameters[1] * 1e-18, parameters[2] * 1e-12
        model = np.concatenate(network_response(freqs[band], r1, r2, lead, body, stray, source))
        error = model / measured - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [0.2, 1.0, 0.05], bounds=([0, 0, 0], [10, 1e3, 10]), x_scale="jac")
    if not result.success:
        raise ValueError(f"the fit did not converge: {result.message}")
    lead, body, stray = result.x
    if lead <= 0:
        raise ValueError(f"the fit gave {lead:.4g} pF across R2")
    return lead * 1e-12, body * 1e-18, stray * 1e-12


def node_x(freqs, impedance, low=100e3, high=30e6):
    """Resistance and capacitance of node X and the lumped mirror time constant.

    impedance is V(X) for 1 A into node A; current into A pulls X down, so the
    fitted form is -rx / (1 + s rx cx) / (1 + s tau).
    """
    freqs, impedance = _complex_trace(freqs, impedance, "impedance")
    band = _band(freqs, low, high)

    def response(parameters, f):
        rx, cx, tau = parameters[0] * 1e3, parameters[1] * 1e-12, parameters[2] * 1e-9
        s = 2j * np.pi * f
        return -rx / (1 + s * rx * cx) / (1 + s * tau)

    start = [abs(impedance[band][0]) / 1e3, 1 / (2 * np.pi * freqs[band][-1] * abs(impedance[band][-1])) / 1e-12, 1.0]
    (rx, cx, tau), _ = _relative_fit(response, start, freqs[band], impedance[band])
    if min(rx, cx, tau) <= 0:
        raise ValueError(f"the fit gave rx {rx:.4g} kohm, cx {cx:.4g} pF, tau {tau:.4g} ns")
    return rx * 1e3, cx * 1e-12, tau * 1e-9


def follower(freqs, gain, rload, cload, low=100e3, high=60e6):
    """Open-circuit gain and output resistance of the follower from its loaded response.

    gain is V(OUT)/V(X) into rload parallel cload; the form is
    g0 rload / (rload + ro) / (1 + s (ro || rload) cload).
    """
    freqs, gain = _complex_trace(freqs, gain, "gain")
    rload = as_number(rload, "rload", positive=True)
    cload = as_number(cload, "cload", positive=True)
    band = _band(freqs, low, high)

    def response(parameters, f):
        g0, ro = parameters
        parallel = ro * rload / (ro + rload)
        return g0 * rload / (rload + ro) / (1 + 2j * np.pi * f * parallel * cload)

    (g0, ro), _ = _relative_fit(response, [1.0, 100.0], freqs[band], gain[band])
    if g0 <= 0 or ro <= 0:
        raise ValueError(f"the fit gave g0 {g0:.4g} and ro {ro:.4g} ohm")
    return g0, ro


def load_divider(f, ro, rload, cload):
    """Share of the follower's open-circuit voltage that reaches the load at f."""
    load = 1 / (1 / rload + 2j * np.pi * f * cload)
    return load / (load + ro)


def follower_curve(u, g0, g1, vd, dg):
    """Open-circuit follower output against node X, both from their quiescent levels."""
    u = np.asarray(u, dtype=float)
    return g1 * u - (g1 - g0) * vd * np.tanh(u / vd) + dg * (np.sqrt(u * u + vd * vd) - vd)


def describing_function(amplitude, g0, g1, vd, dg=0.0):
    """First and second harmonic of the follower curve driven by amplitude cos(theta)."""
    amplitude = as_number(amplitude, "amplitude", positive=True)
    theta = 2 * np.pi * np.arange(DF_POINTS) / DF_POINTS
    out = follower_curve(amplitude * np.cos(theta), g0, g1, vd, dg)
    first = 2 * np.mean(out * np.exp(-1j * theta))
    second = 2 * np.mean(out * np.exp(-2j * theta))
    return complex(first), complex(second)


def follower_gain_curve(amplitudes, gains, g0):
    """g1 and vd of the follower curve whose describing function fits the measured gains.

    gains are open-circuit gains |V(OUT) / V(X)| at each amplitude of X.
    """
    amplitudes = as_vector(amplitudes, "amplitudes", min_size=3)
    gains = as_vector(gains, "gains", min_size=3)
    if gains.size != amplitudes.size:
        raise ValueError("amplitudes and gains differ in length")
    g0 = as_number(g0, "g0", positive=True)

    def residual(parameters):
        g1, vd = parameters
        return [describing_function(a, g0, g1, vd)[0].real / a - gain for a, gain in zip(amplitudes, gains)]

    result = least_squares(residual, [g0, 0.3], bounds=([0.1, 1e-3], [10, 10]))
    g1, vd = result.x
    return float(g1), float(vd)


def _asymmetric_integrator(asymmetry, cycles=8, points=SAMPLES_PER_CYCLE):
    """Node X for a unit sine current, C = 1 + asymmetry/2 rising and 1 - asymmetry/2 falling."""
    theta = 2 * np.pi * np.arange(cycles * points) / points
    current = np.sin(theta)
    rate = current / np.where(current >= 0, 1 + asymmetry / 2, 1 - asymmetry / 2)

    # the loop takes out the mean, which would otherwise ramp the node
    rate -= rate.mean()
    voltage = np.cumsum(rate) * (2 * np.pi / points)
    last = voltage[-points:] - voltage[-points:].mean()
    angle = theta[:points]
    first = 2 * np.mean(last * np.exp(-1j * angle))
    second = 2 * np.mean(last * np.exp(-2j * angle))
    return second_harmonic_ratio(first, second)


def capacitance_asymmetry(ratio, cx):
    """Rise-minus-fall capacitance of node X that gives its measured second harmonic.

    ratio is second_harmonic_ratio of node X under a sine current; the measured
    ratio is projected on the one that the model's asymmetry makes.
    """
    cx = as_number(cx, "cx", positive=True)
    trial = 0.1
    unit = _asymmetric_integrator(trial)
    share = (complex(ratio) * unit.conjugate()).real / abs(unit) ** 2
    return float(share * trial * cx)


EDGE_VOLTAGE = 5e-3
FOLLOWER_STEPS = 4


def follower_output(t, x, g0, g1, vd, dg, ro, dro, rload, cload):
    """OUT of the follower model driven by node X, both from their quiescent levels.

    The output resistance is ro (1 + dro/2) while the follower sources current
    and ro (1 - dro/2) while it sinks, blended over EDGE_VOLTAGE.
    """
    t, x = as_trace(t, x, "x")
    drive = follower_curve(x, g0, g1, vd, dg)

    def slope(time, v):
        open_voltage = np.interp(time, t, drive)
        across = open_voltage - v[0]
        resistance = ro * (1 + 0.5 * dro * np.tanh(across / EDGE_VOLTAGE))
        return [(across / resistance - v[0] / rload) / cload]

    start = drive[0] * rload / (rload + ro)
    step = min(ro * rload / (ro + rload) * cload, np.min(np.diff(t)))
    solution = solve_ivp(slope, (t[0], t[-1]), [start], t_eval=t, method="LSODA",
                         rtol=1e-9, atol=1e-9, max_step=4 * step)
    if not solution.success:
        raise ValueError(f"the follower model did not integrate: {solution.message}")
    return solution.y[0]


def follower_asymmetry(t, x, out, f0, cycles, g0, g1, vd, ro, rload, cload):
    """dg and dro of the follower model that give the measured second harmonic on OUT.

    x and out are records of node X and OUT - VREF under a steady sine; the
    model is driven by the measured X, so only the follower's own harmonic is
    fitted, its part in phase by dg and its part in quadrature mostly by dro.
    """
    t, x = as_trace(t, x, "x")
    out = as_trace(t, out, "out")[1]
    x = x - x.mean()
    measured = phasor(t, out, f0, 2, cycles)
    trial = 0.02

    def second(dg, dro):
        return phasor(t, follower_output(t, x, g0, g1, vd, dg, ro, dro, rload, cload), f0, 2, cycles)

    # Newton steps, because dro is not small
    dg = dro = 0.0
    for _ in range(FOLLOWER_STEPS):
        base = second(dg, dro)
        units = [(second(dg + trial, dro) - base) / trial, (second(dg, dro + trial) - base) / trial]
        matrix = np.array([[unit.real for unit in units], [unit.imag for unit in units]])
        if abs(np.linalg.det(matrix)) < 1e-30:
            raise ValueError("dg and dro move the second harmonic in the same direction")
        error = measured - base
        step_dg, step_dro = np.linalg.solve(matrix, [error.real, error.imag])
        dg, dro = dg + step_dg, dro + step_dro
        if not -2 < dro < 2:
            raise ValueError(f"the fit drove dro to {dro:.3g}, outside the model's range")
    if abs(second(dg, dro) - measured) > 0.01 * abs(measured):
        raise ValueError("the follower model does not reach the measured second harmonic")
    return float(dg), float(dro)
