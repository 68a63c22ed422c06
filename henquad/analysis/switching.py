"""Switching gains of the pair and the quad, after Analysis and Design of a Quadrature Down-Conversion
Mixer for UHF RFID Readers, section 2.1."""

import numpy as np
import sympy

FFT_SAMPLES = 4096
SAMPLES = 1024
CHUNK = 2048

_theta = sympy.Symbol("theta", real=True)


def _coefficient(pieces, k):
    pi = sympy.pi
    kernel = sympy.exp(-sympy.I * k * _theta)
    total = sum(value * sympy.integrate(kernel, (_theta, start, end)) for value, start, end in pieces)

    # expand_complex first, because simplify alone leaves powers of (-1)**(1/4)
    return sympy.simplify(sympy.expand_complex(total / (2 * pi)))


def _order(k):
    k = sympy.Integer(k)
    if k == 0:
        raise ValueError("the closed forms hold for k other than 0")
    return k


def pair_coefficient(k):
    """k-th complex Fourier coefficient of the pair waveform (+1 for |theta| < pi/2, -1 otherwise)."""
    pi = sympy.pi
    return _coefficient([(1, -pi / 2, pi / 2), (-1, pi / 2, 3 * pi / 2)], _order(k))


def quad_coefficient(k):
    """k-th complex Fourier coefficient of the quad I path s1 - s3 (quarter-period pulses at 0 and 180 degrees)."""
    pi = sympy.pi
    return _coefficient([(1, -pi / 4, pi / 4), (-1, 3 * pi / 4, 5 * pi / 4)], _order(k))


def pair_closed_form(k):
    """Eq. (4): sin(k pi/2) / (k pi/2)."""
    x = _order(k) * sympy.pi / 2
    return sympy.sin(x) / x


def quad_closed_form(k):
    """Eq. (5): sin(k pi/4) / (k pi/4) (1 - exp(-j k pi)) / 4."""
    k = _order(k)
    x = k * sympy.pi / 4
    return sympy.sin(x) / x * (1 - sympy.exp(-sympy.I * k * sympy.pi)) / 4


def gain_ratio():
    """CG_Q / CG_G at equal current, 2 G_sw,Q / G_sw,G, since the shared transconductor has twice the gm (eq. 3)."""
    return sympy.simplify(2 * quad_coefficient(1) / pair_coefficient(1))


def ideal_switches(conduction=0.25, count=FFT_SAMPLES):
    """Ideal switch waveforms over one period, shape (4, count), switch k centred on k * 90 degrees.

    Each switch is 1 for the given fraction of the period and 0 elsewhere. A sample exactly on an
    edge takes 1/2, which keeps the sampled fundamental accurate to order 1/count**2.
    """
    if not 0 < conduction <= 1:
        raise ValueError(f"conduction {conduction} is not a fraction of the period")
    if count % 4:
        raise ValueError(f"{count} samples do not divide into quarters")
    index = np.arange(count)
    half = conduction * count / 2
    waveforms = np.empty((4, count))
    for k in range(4):
        offset = (index - k * count // 4) % count
        distance = np.minimum(offset, count - offset)
        waveforms[k] = np.where(distance < half, 1.0, np.where(distance == half, 0.5, 0.0))
    return waveforms


def fundamental(samples):
    """Complex fundamental coefficient of a waveform sampled over one period from theta = 0, by FFT."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 3:
        raise ValueError("a waveform needs one period of at least 3 samples")
    return np.fft.fft(samples)[1] / len(samples)


def switch_coefficients(ratio, areas, count=SAMPLES):
    """Fundamental coefficient of each switch's share of the emitter current, with a finite LO.

    The switches (last axis of areas, 2 or 4 of them) sit at equal phase steps, and switch k takes
    a_k exp(V_k/VT) / sum_j a_j exp(V_j/VT) of the current with V_k = A cos(theta - 2 pi k / n).
    ratio is A/VT. areas may carry leading axes, one set a row.
    """
    ratio = float(ratio)
    if not np.isfinite(ratio) or ratio < 0:
        raise ValueError(f"A/VT = {ratio} is not a finite, non-negative number")
    areas = np.asarray(areas, dtype=float)
    if areas.ndim == 0 or areas.shape[-1] not in (2, 4):
        raise ValueError(f"areas of shape {areas.shape} are not one per switch of a pair or a quad")
    if not np.all(np.isfinite(areas)) or np.any(areas <= 0):
        raise ValueError("every area must be finite and positive")

    switches = areas.shape[-1]
    angle = 2 * np.pi * np.arange(count) / count
    drive = ratio * np.cos(angle[None, :] - 2 * np.pi * np.arange(switches)[:, None] / switches)

    # scale each sample by its largest term so that exp cannot overflow at a large A/VT
    weight = np.exp(drive - drive.max(axis=0))
    rotated = (weight * np.exp(-1j * angle)).T / count

    rows = areas.reshape(-1, switches)
    result = np.empty(rows.shape, dtype=complex)
    for start in range(0, len(rows), CHUNK):
        block = rows[start:start + CHUNK]
        result[start:start + CHUNK] = block * ((1 / (block @ weight)) @ rotated)
    return result.reshape(areas.shape)


def quad(ratio, areas=(1, 1, 1, 1), count=SAMPLES):
    """Fundamental coefficients (I path s1 - s3, Q path s2 - s4) of a quad at A/VT = ratio."""
    areas = np.asarray(areas, dtype=float)
    if areas.ndim == 0 or areas.shape[-1] != 4:
        raise ValueError(f"a quad takes 4 areas, not shape {areas.shape}")
    switch = switch_coefficients(ratio, areas, count)
    return switch[..., 0] - switch[..., 2], switch[..., 1] - switch[..., 3]


def pair(ratio, areas=(1, 1), count=SAMPLES):
    """Fundamental coefficient of s1 - s2 of a pair (switches at 0 and 180 degrees) at A/VT = ratio."""
    areas = np.asarray(areas, dtype=float)
    if areas.ndim == 0 or areas.shape[-1] != 2:
        raise ValueError(f"a pair takes 2 areas, not shape {areas.shape}")
    switch = switch_coefficients(ratio, areas, count)
    return switch[..., 0] - switch[..., 1]
