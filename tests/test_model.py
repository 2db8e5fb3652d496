import math

import numpy as np
import pytest

from bpsdm import model
from bpsdm.ringing import fit_ringing

FS = model.FS


def tone(amplitude_dbfs, frequency, count):
    return 10 ** (amplitude_dbfs / 20) * np.cos(2 * np.pi * frequency / FS * np.arange(count))


def test_conductance_error_is_twice_the_ratio():
    assert model.conductance_error(2e-6, 1e-3) == pytest.approx(4e-3)


@pytest.mark.parametrize("go, gm", [(1e-6, 0.0), (-1e-6, 1e-3)])
def test_conductance_error_refuses_bad_conductances(go, gm):
    with pytest.raises(model.ModelError):
        model.conductance_error(go, gm)


def test_settling_error_of_half_a_period():
    assert model.settling_error(1e-9) == pytest.approx(math.exp(-12.5))
    with pytest.raises(model.ModelError):
        model.settling_error(0.0)


@pytest.mark.parametrize("xi1, xi3", [(0.002, 1e-7), (-0.001, -3e-7)])
def test_static_transfer_fit_recovers_both_terms(xi1, xi3):
    levels = np.array([-200.0, -100.0, -50.0, 0.0, 50.0, 100.0, 200.0])
    out = 0.3 - (1 - xi1) * levels - xi3 * levels ** 3
    fit = model.fit_static_transfer(levels, out)
    assert fit["xi1"] == pytest.approx(xi1, abs=1e-9)
    assert fit["xi3"] == pytest.approx(xi3, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.3)


def test_static_transfer_needs_two_amplitudes():
    with pytest.raises(model.ModelError):
        model.fit_static_transfer([-1.0, 1.0, -1.0, 1.0], [1.0, -1.0, 1.0, -1.0])
    with pytest.raises(model.ModelError):
        model.fit_static_transfer([1.0, 2.0, 3.0], [1.0, 2.0])


def test_stored_noise_of_a_known_cell():
    # 1 mS each, 1 ns: (8/3) k 300 K 2 mS / 4 ns
    variance = model.stored_noise_variance(1e-3, 1e-3, 1e-9, 26.85)
    assert variance == pytest.approx(8 / 3 * model.BOLTZMANN * 300 * 2e-3 / 4e-9)


def test_coefficients_of_equation_40():
    mu1, mu2, xi1, xi2 = model.resonator_coefficients(0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007)
    assert mu1 == pytest.approx(2 * 0.004 + 2 * 0.003 + 2 * 0.001 + 2 * 0.002 + 0.006)
    assert mu2 == pytest.approx(-0.006)
    assert xi1 == pytest.approx(-(0.008 + 0.010 + 0.012 + 0.006 + 0.007))
    assert xi2 == pytest.approx(0.012 + 0.004 + 0.008 + 0.006 + 0.007)


def test_ideal_resonator_sits_on_fs4_with_unit_radius():
    angle, radius = model.resonator_pole(0, 0, 0, 0, 0)
    assert angle == pytest.approx(math.pi / 2)
    assert radius == pytest.approx(1.0)


@pytest.mark.parametrize("eps_F, eps_FB", [(0.002, 0.0), (0.0, -0.003)])
def test_copy_errors_move_the_notch_by_xi1_over_pi(eps_F, eps_FB):
    exact = model.notch_error(0, 0, 0, eps_F, eps_FB)
    approximate = model.notch_shift(0, 0, 0, eps_F, eps_FB, M=100)
    assert exact == pytest.approx(-2 * (eps_F + eps_FB) / math.pi, rel=1e-3)
    assert approximate == pytest.approx(exact, rel=1e-3)


def test_a_lossy_copy_lowers_the_notch_and_the_radius():
    angle, radius = model.resonator_pole(0, 0, 0, 0, 0, eps_gF=0.01)
    assert angle < math.pi / 2
    assert radius == pytest.approx(math.sqrt(0.99))


def test_time_domain_resonator_rings_at_the_pole_of_equation_39():
    errors = model.Errors(eps_g=0.001, eps_q=0.0005, eps_F=-0.004, eps_FB=0.002, eps_gF=0.003)
    resonator = model.Resonator.from_errors(errors)
    angle, radius = model.resonator_pole(*errors.values())
    fitted_angle, fitted_radius = fit_ringing(model.ring(resonator, 40)[1:])
    assert fitted_angle == pytest.approx(angle, abs=1e-6)
    assert fitted_radius == pytest.approx(radius, abs=1e-6)


def test_ideal_noise_power_of_equation_3():
    assert model.inband_noise(0, 0, 0, 0, 0, M=100) == pytest.approx(math.pi ** 4 * 4 / (60 * 100 ** 5))
    assert model.inband_noise(0.001, 0, 0, 0, 0, M=100) > model.inband_noise(0, 0, 0, 0, 0, M=100)


def test_noise_transfer_has_its_zeros_at_fs4():
    z = np.exp(1j * np.pi / 2)
    assert abs(model.noise_transfer(z, 0, 0, 0, 0, 0)) < 1e-12
    shifted = model.noise_transfer(z, 0, 0, 0, 0.003, 0)
    assert abs(shifted) > 1e-6


def test_im3_closed_forms():
    # 12 xi3' / n_b^2 A^2 at the centre
    assert model.im3_static(1e-3, 5.0, 0.316) == pytest.approx(12e-3 / 25 * 0.316 ** 2)
    assert model.im3_front_end(1e-9, 5.0, 0.5) == pytest.approx(9 / (8 * math.sqrt(2) * 25) * math.pi * FS * 1e-9 * 0.25)


def test_coherent_tone_lands_on_an_odd_bin():
    frequency, bin_number = model.coherent(10.02e6, 4096)
    assert bin_number % 2 == 1
    assert frequency == pytest.approx(bin_number * FS / 4096)


def test_snr_of_a_tone_in_known_white_noise():
    count = 16384
    frequency, bin_number = model.coherent(10.02e6, count)
    rng = np.random.default_rng(3)
    sigma = 1e-3
    v = 0.5 * np.cos(2 * np.pi * frequency / FS * np.arange(count)) + sigma * rng.standard_normal(count)
    # noise in 200 kHz of a white record is sigma^2 / M
    expected = 10 * math.log10(0.125 / (sigma ** 2 / model.OVERSAMPLING))
    assert model.snr_db(v, bin_number) == pytest.approx(expected, abs=0.5)


def test_snr_refuses_a_tone_outside_the_band():
    with pytest.raises(model.ModelError):
        model.snr_db(np.ones(4096), 10)


def test_ideal_loop_reaches_the_plan_sqnr():
    count = 16384
    frequency, bin_number = model.coherent(10.02e6, count)
    v, peaks = model.run_loop(tone(-6, frequency, count), model.Resonator(), model.Resonator())
    assert model.snr_db(v, bin_number) > 72
    assert 2.0 < peaks["resonator1"] < 3.5


def test_a_shifted_notch_costs_snr():
    count = 16384
    frequency, bin_number = model.coherent(10.02e6, count)
    u = tone(-6, frequency, count)
    shifted = model.Resonator.from_errors(model.Errors(eps_FB=0.03))
    ideal = model.snr_db(model.run_loop(u, model.Resonator(), model.Resonator())[0], bin_number)
    worse = model.snr_db(model.run_loop(u, shifted, shifted)[0], bin_number)
    assert worse < ideal - 10


def test_im3_of_a_known_cubic():
    count = 8192
    first, first_bin = model.coherent(9.97e6, count)
    second, second_bin = model.coherent(10.01e6, count)
    k = np.arange(count)
    x = 0.3 * (np.cos(2 * np.pi * first / FS * k) + np.cos(2 * np.pi * second / FS * k))
    y = x + 0.01 * x ** 3
    # each product is (3/4) c A^3 against A
    expected = 20 * math.log10(0.75 * 0.01 * 0.3 ** 2)
    assert model.im3_dbc(y, first_bin, second_bin) == pytest.approx(expected, abs=0.1)


def test_cubic_error_in_the_loop_raises_im3():
    count = 16384
    first, first_bin = model.coherent(9.97e6, count)
    second, second_bin = model.coherent(10.01e6, count)
    k = np.arange(count)
    u = 10 ** (-10 / 20) * (np.cos(2 * np.pi * first / FS * k) + np.cos(2 * np.pi * second / FS * k))
    clean = model.im3_dbc(model.run_loop(u, model.Resonator(), model.Resonator())[0], first_bin, second_bin)
    bent = model.Resonator(xi3=0.002)
    distorted = model.im3_dbc(model.run_loop(u, bent, model.Resonator())[0], first_bin, second_bin)
    assert distorted > clean + 10


def test_a_diverging_loop_fails():
    with pytest.raises(model.ModelError):
        model.run_loop(np.full(4096, 0.9), model.Resonator(xi3=0.5), model.Resonator())


# corner model from block figures

def fake_cell(j, go, gm, xi1=0.001, xi3=1e-8, settling=1e-4):
    levels = [(x * j, -(1 - xi1) * x * j - xi3 * (x * j) ** 3) for x in (-1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0)]
    return dict(levels=levels, settling_error=settling, go_us=go, gm_us=gm, j_ua=j, cgate_pf=1.2,
                gm1_us=gm, gm2_us=gm)


def fake_copies(fb1=4 / 3 * 1.01, fb2=2.0, ff1=-1.5, ff2=-1.0, unit=0.0025):
    copies = dict(ff1_gain=ff1, ff2_gain=ff2, ff1_go_us=3.0, ff2_go_us=1.0, fb1_mid_go_us=2.0, fb2_mid_go_us=0.5)
    for prefix, mid in (("fb1", fb1), ("fb2", fb2)):
        copies.update({f"{prefix}_mid_gain": mid, f"{prefix}_trim0_gain": mid * (1 - 16 * unit),
                       f"{prefix}_trim31_gain": mid * (1 + 15 * unit), f"{prefix}_half_gain": mid * (1 - unit / 2)})
    copies.update(fb1_balance0_gain=fb1 * (1 - 8 * unit), fb1_balance15_gain=fb1 * (1 + 7 * unit),
                  fb1_balance_half_gain=fb1 * (1 - unit / 2))
    return copies


NOISE = dict(stored_noise_na=80.0, cell_noise_na=60.0, hold_noise_na=30.0, a2_stored_noise_na=70.0,
             a2_cell_noise_na=60.0, a2_hold_noise_na=30.0)


def fake_corner(**copies):
    cell1, cell2 = fake_cell(200.0, 2.0, 1000.0), fake_cell(50.0, 1.0, 300.0)
    figures = fake_copies(**copies)
    return model.CornerModel.from_blocks(cell1, cell2, figures, NOISE, dict(offset_ua=0.4, step_ua=0.13),
                                         model.bus_errors(cell1, cell2, figures))


def test_bus_errors_are_conductance_ratios():
    errors = model.bus_errors(dict(gm_us=1000.0), dict(gm_us=250.0), fake_copies())
    assert errors == pytest.approx(dict(eps_gF1=0.003, eps_gFB1=0.002, eps_gF2=0.004, eps_gFB2=0.002))


def test_cell_errors_split_the_static_error():
    errors = model.cell_errors(fake_cell(200.0, 2.0, 1000.0, xi1=0.005))
    assert errors["eps_g"] == pytest.approx(0.004)
    assert errors["eps_q"] == pytest.approx(0.001)
    assert errors["xi3"] == pytest.approx(1e-8)


def test_trimmed_copy_follows_each_control():
    copy = model.trimmed_copy(fake_copies(), "fb1", 4 / 3)
    mid = 4 / 3 * 1.01
    assert copy.gain(16) == pytest.approx(mid)
    assert copy.gain(31) == pytest.approx(mid * (1 + 15 * 0.0025))
    assert copy.gain(16, 1) == pytest.approx(mid * (1 - 0.00125))
    assert copy.gain(16, 0, 0) == pytest.approx(mid * (1 - 8 * 0.0025))
    assert copy.error(16) == pytest.approx(-0.01)


def test_eight_and_a_half_cells_reach_the_input():
    # two cells at each integrator, each of unit variance
    assert model.input_referred_variance(2.0, 2.0) == pytest.approx(8.5)
    with pytest.raises(model.ModelError):
        model.input_referred_variance(-1.0, 0.0)


def test_a_stronger_feedback_copy_raises_the_notch():
    low, high = fake_corner(fb1=4 / 3 * 0.99), fake_corner(fb1=4 / 3 * 1.01)
    assert high.notches(16)[0] > low.notches(16)[0]
    assert high.notches(16)[1] == pytest.approx(low.notches(16)[1])
    assert high.notches(20)[0] > high.notches(16)[0]


def test_best_codes_put_each_notch_nearest_fs4():
    corner = fake_corner()
    trim, balance = corner.best_codes(16)
    notch2 = [abs(corner.notches(code)[1]) for code in range(32)]
    assert notch2[trim] == min(notch2)
    notch1 = [abs(corner.notches(16, 0, code)[0]) for code in range(16)]
    assert notch1[balance] == min(notch1)


def test_calibration_circuit_carries_the_model_notches():
    corner = fake_corner()
    circuit = corner.calibration_circuit()
    assert (circuit.notch1, circuit.notch2) == pytest.approx(corner.notches(16))
    assert circuit.trim_step > 0 and circuit.balance_step > 0
    assert circuit.notch_errors(20, 0, 8, 0)[1] == pytest.approx(corner.notches(20)[1], rel=0.02)
    assert circuit.comparator_input_ua(8) == pytest.approx(0.4)


def test_corner_model_survives_json():
    corner = fake_corner()
    again = model.CornerModel.from_json(corner.to_json())
    assert again.notches(9, 1, 3, 1) == pytest.approx(corner.notches(9, 1, 3, 1))
    assert again.input_noise_rms == corner.input_noise_rms


def test_corner_noise_grows_with_the_cells():
    quiet = fake_corner()
    loud = model.CornerModel.from_blocks(fake_cell(200.0, 2.0, 1000.0), fake_cell(50.0, 1.0, 300.0), fake_copies(),
                                         {key: 2 * value for key, value in NOISE.items()},
                                         dict(offset_ua=0.0, step_ua=0.13),
                                         model.bus_errors(dict(gm_us=1000.0), dict(gm_us=300.0), fake_copies()))
    assert loud.input_noise_rms == pytest.approx(2 * quiet.input_noise_rms)


def test_signal_transfer_is_four_samples_of_delay():
    count = 16384
    frequency, _ = model.coherent(10.02e6, count)
    k = np.arange(count)
    u = 0.5 * np.cos(2 * np.pi * frequency / FS * k)
    v, _ = model.run_loop(u, model.Resonator(), model.Resonator())
    window = model.hann(count)
    phasor = np.exp(-2j * np.pi * frequency / FS * k)
    ratio = np.sum(window * v * phasor) / np.sum(window * u * phasor)
    assert abs(ratio) == pytest.approx(1.0, abs=0.01)
    assert np.angle(ratio) == pytest.approx(np.angle(np.exp(-2j * np.pi * frequency / FS * 4)), abs=0.01)
