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
