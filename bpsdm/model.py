import math
from dataclasses import dataclass

import numpy as np

# Symbols and equation numbers follow J. M. de la Rosa et al., "Analysis of Error Mechanisms in
# Switched-Current Sigma-Delta Modulators": Sections III (memory cell), IV (resonator and noise
# shaping), V (distortion) and VI (thermal noise). Currents are in units of the DAC1 step I_FS
# unless a name says otherwise, and the one-bit quantiser has a step of 2 I_FS.

BOLTZMANN = 1.380649e-23
FS = 40e6
OVERSAMPLING = 100
FULL_SCALE_UA = 40.0
QUANTISER_STEP = 2.0
DIVERGED = 1e3


class ModelError(ValueError):
    pass


# memory cell


# linear conductance-ratio error, equation (9)
def conductance_error(go, gm):
    if gm <= 0 or go < 0:
        raise ModelError(f"conductances must be positive (gm {gm:g}, go {go:g})")
    return 2 * go / gm


# linear settling error, equation (23)
def settling_error(tau, period=1 / FS, sampling_share=0.5):
    if tau <= 0:
        raise ModelError(f"time constant must be positive, not {tau:g}")
    return math.exp(-sampling_share * period / tau)


# static transfer of a cell, output = -(1 - xi1) in - xi3 in^3 (equation (46)), fitted on held levels
def fit_static_transfer(levels_in, levels_out):
    levels_in = np.asarray(levels_in, dtype=float)
    levels_out = np.asarray(levels_out, dtype=float)
    if levels_in.shape != levels_out.shape or len(levels_in) < 4:
        raise ModelError(f"static transfer needs at least four matched levels, not {len(levels_in)}")
    if len(np.unique(np.abs(levels_in[levels_in != 0]))) < 2:
        raise ModelError("static transfer needs at least two distinct amplitudes")
    basis = np.column_stack([np.ones_like(levels_in), levels_in, levels_in ** 3])
    (offset, linear, cubic), *_ = np.linalg.lstsq(basis, levels_out, rcond=None)
    return dict(offset=offset, xi1=1 + linear, xi3=-cubic)


# thermal noise held by one side of a cell, (8/3) kT (gm1 + gm2) over the noise bandwidth 1/(4 tau)
# of its sampling phase, white over fs/2 (equations (27) and (28) with BW_n far above fs)
def stored_noise_variance(gm1, gm2, tau, temperature_c):
    kelvin = temperature_c + 273.15
    return 8 / 3 * BOLTZMANN * kelvin * (gm1 + gm2) / (4 * tau)


# resonator


@dataclass(frozen=True)
class Errors:
    eps_g: float = 0.0
    eps_q: float = 0.0
    eps_s: float = 0.0
    eps_F: float = 0.0
    eps_FB: float = 0.0
    eps_gF: float = 0.0
    eps_gFB: float = 0.0

    def values(self):
        return (self.eps_g, self.eps_q, self.eps_s, self.eps_F, self.eps_FB, self.eps_gF, self.eps_gFB)


# equation (40)
def resonator_coefficients(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF=0.0, eps_gFB=0.0):
    mu1 = 2 * eps_F + 2 * eps_s + 2 * eps_g + 2 * eps_q + eps_gF
    mu2 = -2 * eps_s
    xi1 = -(2 * eps_F + 2 * eps_FB + 4 * eps_s + eps_gF + eps_gFB)
    xi2 = 4 * eps_s + 4 * eps_g + 4 * eps_q + eps_gF + eps_gFB
    return mu1, mu2, xi1, xi2


# poles of equation (39): z^2 + xi1 z + (1 - xi2) = 0
def resonator_pole(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF=0.0, eps_gFB=0.0):
    _, _, xi1, xi2 = resonator_coefficients(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF, eps_gFB)
    if xi2 >= 1:
        raise ModelError(f"xi2 = {xi2:g} leaves no pole pair")
    radius = math.sqrt(1 - xi2)
    cosine = -xi1 / (2 * radius)
    if abs(cosine) >= 1:
        raise ModelError(f"xi1 = {xi1:g} puts the poles on the real axis")
    return math.acos(cosine), radius


# notch against fs/4 as a share of fs/4, from the exact poles
def notch_error(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF=0.0, eps_gFB=0.0):
    angle, _ = resonator_pole(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF, eps_gFB)
    return 2 * angle / math.pi - 1


# equation (44), delta f_n = xi1 (M / pi) (B_w / 2), as a share of fs/4
def notch_shift(eps_g, eps_q, eps_s, eps_F, eps_FB, M=OVERSAMPLING, eps_gF=0.0, eps_gFB=0.0):
    _, _, xi1, _ = resonator_coefficients(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF, eps_gFB)
    bandwidth = FS / (2 * M)
    return xi1 * (M / math.pi) * (bandwidth / 2) / (FS / 4)


# equation (41), the bandpass noise transfer function
def noise_transfer(z, eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF=0.0, eps_gFB=0.0):
    mu1, _, xi1, xi2 = resonator_coefficients(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF, eps_gFB)
    w = 1 / np.asarray(z, dtype=complex)
    numerator = (1 + xi1 * w + (1 - xi2) * w ** 2) ** 2
    denominator = 1 + 2 * xi1 * w + (xi1 ** 2 - 2 * (xi2 - mu1)) * w ** 2
    return numerator / denominator


# equation (42), in-band quantisation noise power with every error
def inband_noise(eps_g, eps_q, eps_s, eps_F, eps_FB, M=OVERSAMPLING, eps_gF=0.0, eps_gFB=0.0,
                 step=QUANTISER_STEP):
    _, _, xi1, xi2 = resonator_coefficients(eps_g, eps_q, eps_s, eps_F, eps_FB, eps_gF, eps_gFB)
    ideal = math.pi ** 4 * step ** 2 / (60 * M ** 5)
    ratio = M / math.pi
    return ideal * (1 + 10 / 3 * (3 * xi1 ** 2 + xi2 ** 2) * ratio ** 2 + 5 * (xi1 ** 2 + xi2 ** 2) ** 2 * ratio ** 4)


# equation (63), IM3 of two tones from the static cubic error of resonator 1's cells
# xi3_prime = xi3 I_bias^2, n_b = I_bias / I_DAC, amplitude of each tone against I_DAC
def im3_static(xi3_prime, n_b, amplitude, xi1=0.0, offset_frequency=0.0):
    return abs(12 * xi3_prime / n_b ** 2 * amplitude ** 2 * (1 - 16 * xi1)
               * (1 + 12 * math.pi * offset_frequency / FS))


# equation (69), IM3 of the front-end cell that samples a continuous-time input
def im3_front_end(tau, n_b, amplitude):
    return 9 / (8 * math.sqrt(2) * n_b ** 2) * math.pi * FS * tau * amplitude ** 2


def to_db(ratio):
    return 10 * math.log10(ratio)


# loop in time


@dataclass(frozen=True)
class Resonator:
    mu1: float = 0.0
    mu2: float = 0.0
    xi1: float = 0.0
    xi2: float = 0.0
    xi3: float = 0.0
    cell_xi1: float = 0.0

    @classmethod
    def from_errors(cls, errors, xi3=0.0, cell_xi1=0.0):
        mu1, mu2, xi1, xi2 = resonator_coefficients(*errors.values())
        return cls(mu1, mu2, xi1, xi2, xi3, cell_xi1)


# free ringing of the resonator of equation (39) after a kick of one sample
def ring(resonator, count, kick=1.0):
    a = (resonator.xi1, 1 - resonator.xi2)
    b = (1 - resonator.mu1, resonator.mu2)
    p = [0.0, 0.0]
    x = [kick, 0.0]
    out = []
    for _ in range(count):
        present = -a[0] * p[0] - a[1] * p[1] + b[0] * x[0] + b[1] * x[1]
        p = [present, p[0]]
        x = [0.0, x[0]]
        out.append(present)
    return np.array(out)


# The loop of the plan, r1[n] = -r1[n-2] - (u[n-2] - v[n-2]) and r2[n] = -r2[n-2] - (r1[n-2]/2 - v[n-2]),
# with each resonator -z^-1 times equation (39). Resonator 1's static cubic error enters as the
# input-referred term of equation (61), whose present output is taken from the linear step. xi3 and
# cell_xi1 are the cells' terms of equation (46), xi3 in units of 1/I_FS^2.
def run_loop(u, resonator1, resonator2, comparator_offset=0.0):
    u = np.asarray(u, dtype=float)
    v = np.empty(len(u))
    a1, b1 = (resonator1.xi1, 1 - resonator1.xi2), (1 - resonator1.mu1, resonator1.mu2)
    a2, b2 = (resonator2.xi1, 1 - resonator2.xi2), (1 - resonator2.mu1, resonator2.mu2)
    cubic = resonator1.xi3 / (1 - 2 * resonator1.cell_xi1)
    p1 = [0.0, 0.0, 0.0]
    p2 = [0.0, 0.0, 0.0]
    x1 = [0.0, 0.0]
    x2 = [0.0, 0.0]
    peak1 = peak2 = 0.0
    for n in range(len(u)):
        r1 = -p1[0]
        r2 = -p2[0]
        v[n] = 1.0 if r2 + comparator_offset > 0 else -1.0

        linear = -a1[0] * p1[0] - a1[1] * p1[1] + b1[0] * x1[0] + b1[1] * x1[1]
        if cubic:
            correction = cubic * (linear ** 3 - p1[1] ** 3 + (linear - p1[0]) ** 3 + (p1[0] - p1[1]) ** 3)
            linear += b1[0] * correction
        if not abs(linear) < DIVERGED:
            raise ModelError(f"resonator 1 diverged at sample {n}")
        p1 = [linear, p1[0], p1[1]]
        p2 = [-a2[0] * p2[0] - a2[1] * p2[1] + b2[0] * x2[0] + b2[1] * x2[1], p2[0], p2[1]]

        x1 = [u[n] - v[n], x1[0]]
        x2 = [0.5 * r1 - v[n], x2[0]]
        peak1 = max(peak1, abs(r1))
        peak2 = max(peak2, abs(r2))
    return v, dict(resonator1=peak1, resonator2=peak2)


# spectra


def hann(count):
    k = np.arange(count)
    return 0.5 - 0.5 * np.cos(2 * np.pi * k / count)


# a tone frequency on an odd bin near the one asked for, so the record holds whole cycles
def coherent(frequency, count, fs=FS):
    bin_number = int(round(frequency * count / fs))
    if bin_number % 2 == 0:
        bin_number += 1
    return bin_number * fs / count, bin_number


def band_bins(count, centre=FS / 4, bandwidth=FS / (2 * OVERSAMPLING), fs=FS):
    low = int(math.ceil((centre - bandwidth / 2) * count / fs))
    high = int(math.floor((centre + bandwidth / 2) * count / fs))
    return np.arange(low, high + 1)


def power_spectrum(v):
    spectrum = np.fft.rfft(hann(len(v)) * v)
    return np.abs(spectrum) ** 2


# signal against in-band noise, the tone's Hann main lobe of three bins as signal
def snr_db(v, tone_bins, fs=FS):
    power = power_spectrum(v)
    band = band_bins(len(v), fs=fs)
    lobe = set()
    for tone in np.atleast_1d(tone_bins):
        if tone not in band:
            raise ModelError(f"tone bin {tone} lies outside the band")
        lobe.update(range(tone - 1, tone + 2))
    noise_bins = [k for k in band if k not in lobe]
    signal = sum(power[k] for k in lobe)
    noise = np.sum(power[noise_bins]) * len(band) / len(noise_bins)
    if noise <= 0:
        raise ModelError("no noise in band")
    return 10 * math.log10(signal / noise)


# worse intermodulation product against the mean of the two tones, each taken as its main lobe
def im3_dbc(v, first_bin, second_bin):
    power = power_spectrum(v)

    def lobe(k):
        return float(np.sum(power[k - 1:k + 2]))

    low, high = 2 * first_bin - second_bin, 2 * second_bin - first_bin
    if low < 2 or high + 2 > len(power):
        raise ModelError("intermodulation products fall outside the record")
    tones = 0.5 * (lobe(first_bin) + lobe(second_bin))
    return 10 * math.log10(max(lobe(low), lobe(high)) / tones)
