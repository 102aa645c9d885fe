import numpy as np
from scipy import fft
from scipy.signal import windows

from .checks import as_axis, as_number, as_trace, uniform_grid

SAMPLES_PER_CYCLE = 128
TAPER_CYCLES = 8
HD2_MIN_CYCLES = 20
GAIN_MIN_CYCLES = 4
MIN_CONTENT = 0.01


def hd2_dbc(t, v, f0):
    """Second-harmonic distortion of a burst at f0, in dBc.

    The ratio of the peak envelopes of the bands 1.5 f0 to 2.5 f0 and
    0.5 f0 to 1.5 f0, each the analytic signal of its part of the spectrum.
    The record must hold at least 20 cycles of f0. Its first and last 8 cycles
    are tapered, and the burst must peak outside them.
    """
    grid, fundamental, second, peak = _burst_bands(t, v, f0)
    if second.max() == 0:
        raise ValueError(f"the second-harmonic band around {2 * f0:.6g} Hz is empty")
    return float(20 * np.log10(second.max() / fundamental[peak]))


def fundamental_ratio_db(t, v, reference, f0):
    """Peak envelope of the band 0.5 f0 to 1.5 f0 of v against that of a reference burst, in dB.

    Both records share the time axis t, and the reference must meet the
    conditions of hd2_dbc. v may be nearly empty, as the sum of a burst and its
    inverse is, but not exactly zero.
    """
    t, v = as_trace(t, v)
    reference_peak = _burst_bands(t, reference, f0)[1].max()
    envelope = _burst_bands(t, v, f0, need_content=False)[1]
    if envelope.max() == 0:
        raise ValueError(f"v holds nothing in the band around {f0:.6g} Hz")
    return float(20 * np.log10(envelope.max() / reference_peak))


def _burst_bands(t, v, f0, need_content=True):
    # grid, both band envelopes on it, and the index of the fundamental's peak
    t, v = as_trace(t, v)
    f0 = as_number(f0, "f0", positive=True)
    cycles = (t[-1] - t[0]) * f0
    if cycles < HD2_MIN_CYCLES:
        raise ValueError(f"the record holds {cycles:.3g} cycles of {f0:.6g} Hz, "
                         f"fewer than the {HD2_MIN_CYCLES} the band split needs")

    step = 1 / (f0 * SAMPLES_PER_CYCLE)
    grid = uniform_grid(t, step)
    signal = np.interp(grid, t, v)
    signal -= signal.mean()
    taper = _taper(grid.size)
    signal *= taper

    # zero padding keeps the circular wrap of each band away from the record
    size = fft.next_fast_len(2 * grid.size)
    spectrum = fft.rfft(signal, size)
    freqs = fft.rfftfreq(size, step)
    fundamental = _envelope(spectrum, freqs, size, 0.5 * f0, 1.5 * f0)[:grid.size]
    second = _envelope(spectrum, freqs, size, 1.5 * f0, 2.5 * f0)[:grid.size]

    peak = int(fundamental.argmax())
    if need_content:
        scale = np.abs(signal).max()
        if scale == 0 or fundamental[peak] < MIN_CONTENT * scale:
            raise ValueError(f"the fundamental band around {f0:.6g} Hz is empty")
        if taper[peak] < 0.999:
            raise ValueError(f"the burst peaks at {grid[peak]:.6g} s, within {TAPER_CYCLES} "
                             f"cycles of an end of the record")
    return grid, fundamental, second, peak


def gain_db(t, vin, vout, f0):
    """Gain at f0 from the DFT of both records, 20 log10 |Vout(f0)| / |Vin(f0)|.

    The record must hold the whole burst, or whole cycles of a steady tone.
    """
    t, vin = as_trace(t, vin, "vin")
    vout = as_trace(t, vout, "vout")[1]
    f0 = as_number(f0, "f0", positive=True)
    cycles = (t[-1] - t[0]) * f0
    if cycles < GAIN_MIN_CYCLES:
        raise ValueError(f"the record holds {cycles:.3g} cycles of {f0:.6g} Hz, "
                         f"fewer than {GAIN_MIN_CYCLES}")

    step = 1 / (f0 * SAMPLES_PER_CYCLE)
    grid = uniform_grid(t, step)
    phasor = np.exp(-2j * np.pi * f0 * (grid - grid[0]))
    sent = np.interp(grid, t, vin)
    sent -= sent.mean()
    received = np.interp(grid, t, vout)
    received -= received.mean()
    at_input = abs(sent @ phasor)
    at_output = abs(received @ phasor)

    # the input must carry f0 among its main components
    input_peak = np.abs(fft.rfft(sent, fft.next_fast_len(4 * grid.size))).max()
    if input_peak == 0 or at_input < MIN_CONTENT * input_peak:
        raise ValueError(f"vin has no content at {f0:.6g} Hz")
    if at_output == 0:
        raise ValueError(f"vout has no content at {f0:.6g} Hz")
    return float(20 * np.log10(at_output / at_input))


def f3db_hz(freqs, gains_db):
    """Frequency of the first fall to 3 dB below the gain at the lowest frequency.

    The crossing is interpolated linearly in log frequency.
    """
    freqs = as_axis(freqs, "freqs")
    gains = as_trace(freqs, gains_db, "gains_db", axis="freqs")[1]
    if freqs[0] <= 0:
        raise ValueError(f"freqs must be positive, starts at {freqs[0]:.6g}")

    target = gains[0] - 3.0
    below = np.flatnonzero(gains <= target)
    if not below.size:
        raise ValueError(f"the gain never falls 3 dB below {gains[0]:.4g} dB, "
                         f"so the bandwidth lies above the sweep's {freqs[-1]:.6g} Hz")
    i = below[0]
    fraction = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
    low, high = np.log(freqs[i - 1]), np.log(freqs[i])
    return float(np.exp(low + fraction * (high - low)))


def _taper(size):
    # the ramps are the running sum of a Blackman-Harris window, whose low
    # sidelobes keep a steady tone's record ends out of the harmonic band
    length = TAPER_CYCLES * SAMPLES_PER_CYCLE
    slope = windows.blackmanharris(length + 2)[1:-1]
    ramp = np.cumsum(slope) / slope.sum()
    taper = np.ones(size)
    taper[:length] = ramp
    taper[-length:] = ramp[::-1]
    return taper


def _envelope(spectrum, freqs, size, low, high):
    band = (freqs >= low) & (freqs < high)
    analytic = np.zeros(size, dtype=complex)
    analytic[:freqs.size][band] = 2 * spectrum[band]
    return np.abs(fft.ifft(analytic))


def burst_spectrum(t, v, step, padding=8):
    """Magnitude spectrum of a whole burst record, resampled at step and zero padded."""
    t, v = as_trace(t, v)
    step = as_number(step, "step", positive=True)
    grid = uniform_grid(t, step)
    signal = np.interp(grid, t, v)
    signal -= signal.mean()
    size = fft.next_fast_len(padding * grid.size)
    return fft.rfftfreq(size, step), np.abs(fft.rfft(signal, size)) * step


def band_ratio_db(freqs, magnitude, f0):
    """Peak of the band 1.5 f0 to 2.5 f0 against that of 0.5 f0 to 1.5 f0, in dB."""
    freqs, magnitude = as_trace(freqs, magnitude, "magnitude", axis="freqs")
    f0 = as_number(f0, "f0", positive=True)
    first = magnitude[(freqs >= 0.5 * f0) & (freqs < 1.5 * f0)]
    second = magnitude[(freqs >= 1.5 * f0) & (freqs < 2.5 * f0)]
    if first.size < 3 or second.size < 3:
        raise ValueError(f"the spectrum does not resolve the bands around {f0:.6g} and {2 * f0:.6g} Hz")
    if first.max() == 0:
        raise ValueError(f"the fundamental band around {f0:.6g} Hz is empty")
    if second.max() == 0:
        raise ValueError(f"the second-harmonic band around {2 * f0:.6g} Hz is empty")
    return float(20 * np.log10(second.max() / first.max()))
