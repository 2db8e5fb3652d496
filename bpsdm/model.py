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


# a corner's model from its block figures


TRIM_MID = 16
BALANCE_MID = 8
TRIM_CODES = 32
BALANCE_CODES = 16
INPUT_WEIGHT = 2 / 3
FEEDFORWARD1 = 3 / 2
RESONATOR2_SCALE = 0.25


# Noise reaching the first integrator's summing node counts once, and noise reaching the second
# integrator's counts through |1 - z^-1|^2 = 2 at fs/4 and back through the feedforward copy, both
# referred to the input through its weight of 2/3 (Section VI, equation (72), with this resonator's
# scaling). Variances are per sample and differential.
def input_referred_variance(first, second, input_weight=INPUT_WEIGHT, feedforward=FEEDFORWARD1):
    if first < 0 or second < 0:
        raise ModelError("noise variances must not be negative")
    return (first + 2 * second / feedforward ** 2) / input_weight ** 2


# feedback copy gain at a code, from the mid-code gain and the measured weight of each control
@dataclass(frozen=True)
class TrimmedCopy:
    nominal: float
    mid: float
    trim_unit: float
    half_unit: float
    balance_unit: float = 0.0
    balance_half_unit: float = 0.0

    def gain(self, trim, half=0, balance=BALANCE_MID, balance_half=0):
        return (self.mid + self.trim_unit * (trim - TRIM_MID) + self.half_unit * half
                + self.balance_unit * (balance - BALANCE_MID) + self.balance_half_unit * balance_half)

    def error(self, *code):
        return 1 - self.gain(*code) / self.nominal


@dataclass(frozen=True)
class ResonatorModel:
    cell: Errors
    copy: TrimmedCopy

    def errors(self, trim, half=0, balance=BALANCE_MID, balance_half=0):
        return Errors(self.cell.eps_g, self.cell.eps_q, self.cell.eps_s, self.cell.eps_F,
                      self.copy.error(trim, half, balance, balance_half), self.cell.eps_gF, self.cell.eps_gFB)

    def pole(self, *code):
        angle, radius = resonator_pole(*self.errors(*code).values())
        return 2 * angle / math.pi - 1, radius


# loop coefficients of the plan: resonator 1 scaled by 2/3 in its first integrator, resonator 2 plain
FEEDFORWARD = dict(resonator1=3 / 2, resonator2=1.0)
FEEDBACK = dict(resonator1=4 / 3, resonator2=2.0)


def copy_error(gain, ideal):
    return 1 - abs(gain) / ideal


def cell_errors(cell):
    fit = fit_static_transfer(*zip(*cell["levels"]))
    eps_g = conductance_error(cell["go_us"], cell["gm_us"])
    return dict(eps_g=eps_g, eps_q=fit["xi1"] - eps_g, eps_s=cell["settling_error"], xi1=fit["xi1"],
                xi3=fit["xi3"], offset=fit["offset"])


# feedback copy of a resonator against its loop coefficient, each control's weight measured alone
def trimmed_copy(copies, prefix, ideal):
    gain = {name[len(prefix) + 1:-5]: value for name, value in copies.items()
            if name.startswith(prefix + "_") and name.endswith("_gain")}
    balance_unit = (gain["balance15"] - gain["balance0"]) / (BALANCE_CODES - 1) if "balance15" in gain else 0.0
    return TrimmedCopy(nominal=ideal, mid=gain["mid"],
                       trim_unit=(gain["trim31"] - gain["trim0"]) / (TRIM_CODES - 1),
                       half_unit=gain["half"] - gain["mid"], balance_unit=balance_unit,
                       balance_half_unit=gain.get("balance_half", gain["mid"]) - gain["mid"])


# A copy's output conductance takes the share go/gm of the current that the sampling cell on its
# bus receives, because the bus follows that cell's gate (equation (38), eps_gF and eps_gFB).
def bus_errors(cell1, cell2, copies):
    return dict(eps_gF1=copies["ff1_go_us"] / cell1["gm_us"], eps_gFB1=copies["fb1_mid_go_us"] / cell1["gm_us"],
                eps_gF2=copies["ff2_go_us"] / cell2["gm_us"], eps_gFB2=copies["fb2_mid_go_us"] / cell2["gm_us"])


def cell_variance(*rms_na):
    return sum((1e-3 * value) ** 2 for value in rms_na)


@dataclass(frozen=True)
class CornerModel:
    resonator1: ResonatorModel
    resonator2: ResonatorModel
    xi3: float = 0.0
    cell_xi1: float = 0.0
    input_noise_rms: float = 0.0
    comparator_offset_ua: float = 0.0
    comparator_step_ua: float = 0.13
    tau: float = 1e-9
    j_ua: float = 200.0

    @classmethod
    def from_blocks(cls, cell1, cell2, copies, noise, comparator, bus):
        models = {}
        for name, cell, prefix, gf, gfb in (("resonator1", cell1, "fb1", bus["eps_gF1"], bus["eps_gFB1"]),
                                            ("resonator2", cell2, "fb2", bus["eps_gF2"], bus["eps_gFB2"])):
            errors = cell_errors(cell)
            ff = copies["ff1_gain" if name == "resonator1" else "ff2_gain"]
            fixed = Errors(eps_g=errors["eps_g"], eps_q=errors["eps_q"], eps_s=errors["eps_s"],
                           eps_F=copy_error(ff, FEEDFORWARD[name]), eps_gF=gf, eps_gFB=gfb)
            models[name] = ResonatorModel(fixed, trimmed_copy(copies, prefix, FEEDBACK[name]))

        # a side's stored noise in each sampling cell: a1 and a2 with all that conducts into them,
        # b1 and b2 with their own and the holding cell's; differential variance is twice a side's
        first = 2 * (cell_variance(noise["stored_noise_na"])
                     + cell_variance(noise["cell_noise_na"], noise["hold_noise_na"]))
        second = 2 * (cell_variance(noise["a2_stored_noise_na"])
                      + cell_variance(noise["a2_cell_noise_na"], noise["a2_hold_noise_na"]))
        variance = input_referred_variance(first, second) / FULL_SCALE_UA ** 2

        cubic = cell_errors(cell1)
        return cls(models["resonator1"], models["resonator2"],
                   xi3=cubic["xi3"] * FULL_SCALE_UA ** 2, cell_xi1=cubic["xi1"],
                   input_noise_rms=math.sqrt(variance), comparator_offset_ua=comparator["offset_ua"],
                   comparator_step_ua=comparator["step_ua"],
                   tau=1e-12 * cell1["cgate_pf"] / (1e-6 * cell1["gm_us"]), j_ua=cell1["j_ua"])

    def notches(self, trim, half=0, balance=BALANCE_MID, balance_half=0):
        return (self.resonator1.pole(trim, half, balance, balance_half)[0],
                self.resonator2.pole(trim, half)[0])

    def resonators(self, trim, balance):
        first = Resonator.from_errors(self.resonator1.errors(trim, 0, balance, 0), self.xi3, self.cell_xi1)
        second = Resonator.from_errors(self.resonator2.errors(trim))
        return first, second

    # the nearest codes: trim for notch 2, then balance for notch 1 at the trim reached
    def best_codes(self, trim):
        best_trim = min(range(TRIM_CODES), key=lambda code: abs(self.notches(code)[1]))
        best_balance = min(range(BALANCE_CODES), key=lambda code: abs(self.notches(trim, 0, code)[0]))
        return best_trim, best_balance

    # The calibration logic sees the notches at the mid codes and a step a code, from the model.
    # The comparator's threshold needs a positive differential input for a 1, which the logic's
    # circuit model reads as a negative resonator state with an inverted output.
    def calibration_circuit(self, seed=1):
        from bpsdm.calibration import Circuit

        notch1, notch2 = self.notches(TRIM_MID)
        trim_step = (self.notches(TRIM_CODES - 1)[1] - self.notches(0)[1]) / (TRIM_CODES - 1)
        balance_step = ((self.notches(TRIM_MID, 0, BALANCE_CODES - 1)[0] - self.notches(TRIM_MID, 0, 0)[0])
                        / (BALANCE_CODES - 1))
        radius = min(self.resonator1.pole(TRIM_MID)[1], self.resonator2.pole(TRIM_MID)[1], 1.0)
        return Circuit(notch1=notch1, notch2=notch2, radius=radius, trim_step=trim_step, balance_step=balance_step,
                       comparator_offset_ua=self.comparator_offset_ua, offset_step_ua=self.comparator_step_ua,
                       seed=seed)

    # comparator input against resonator 2's state, whose unit is a quarter of I_FS
    def residual_offset(self, residual_ua):
        return residual_ua / (RESONATOR2_SCALE * FULL_SCALE_UA)

    def report(self):
        mid1, mid2 = self.resonator1.errors(TRIM_MID), self.resonator2.errors(TRIM_MID)
        rows = [(f"resonator1_{name}", value) for name, value in zip(
            ("eps_g", "eps_q", "eps_s", "eps_F", "eps_FB", "eps_gF", "eps_gFB"), mid1.values())]
        rows += [(f"resonator2_{name}", value) for name, value in zip(
            ("eps_g", "eps_q", "eps_s", "eps_F", "eps_FB", "eps_gF", "eps_gFB"), mid2.values())]
        rows += [("notch2_model_pct", 100 * self.notches(TRIM_MID)[1]),
                 ("radius2_model", self.resonator2.pole(TRIM_MID)[1]),
                 ("trim_step_pct", 100 * (self.notches(TRIM_CODES - 1)[1] - self.notches(0)[1]) / (TRIM_CODES - 1)),
                 ("cell_xi1", self.cell_xi1), ("cell_xi3_fs", self.xi3), ("tau_ns", 1e9 * self.tau)]
        return rows

    def to_json(self):
        def resonator(item):
            return dict(cell=vars(item.cell), copy=vars(item.copy))
        return dict(resonator1=resonator(self.resonator1), resonator2=resonator(self.resonator2), xi3=self.xi3,
                    cell_xi1=self.cell_xi1, input_noise_rms=self.input_noise_rms,
                    comparator_offset_ua=self.comparator_offset_ua, comparator_step_ua=self.comparator_step_ua,
                    tau=self.tau, j_ua=self.j_ua)

    @classmethod
    def from_json(cls, data):
        def resonator(item):
            return ResonatorModel(Errors(**item["cell"]), TrimmedCopy(**item["copy"]))
        known = ("xi3", "cell_xi1", "input_noise_rms", "comparator_offset_ua", "comparator_step_ua", "tau", "j_ua")
        rest = {key: data[key] for key in known}
        return cls(resonator(data["resonator1"]), resonator(data["resonator2"]), **rest)
