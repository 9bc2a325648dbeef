import math

import numpy as np
import pytest

from model import mixer
from model.mixer import ModelError

BOLTZMANN = 1.380649e-23

# a network near the core's: gm 40 mS, C1 500 fF at gmd, C2 250 fF at cs, 10 nH
GM = 0.040
C1 = 500e-15
C2 = 250e-15
L = 10e-9
R_L = 400.0


def nodal_transfer(omega, gms, L, r, C1, C2, g1):
    """The switches' share of a unit current into gmd, from the two node equations."""
    y1 = g1 + 1j * omega * C1
    y2 = gms + 1j * omega * C2
    yb = 1 / (r + 1j * omega * L)
    matrix = np.array([[y1 + yb, -yb], [-yb, y2 + yb]])
    v1, v2 = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return gms * v2


def ideal(**changes):
    """Hard switching, no loss, no Miller sag: the gain is (2 / pi) gm |T| R_L."""
    p = {"gm": GM, "g1": 0.0, "C1": C1, "C2": C2, "L": L, "r": 0.0, "gms": 0.015, "a1": 4 / math.pi,
         "Z_diff": 2 * R_L, "A_sf": 1.0, "H_in": 1.0, "H_rev": 0.0}
    p.update(changes)
    return p


def test_lossless_resonance_known_answer():
    # 1 / sqrt(10 nH * 250 fF) with C1 = C2 = 500 fF in series
    assert mixer.omega_r_lossless(L, 500e-15, 500e-15) == pytest.approx(2e10, rel=1e-12)


def test_loaded_resonance_is_where_H_vanishes():
    gms, r = 0.015, 19.0
    omega = mixer.omega_r(gms, L, r, C1, C2)
    assert mixer.H(omega, gms, L, r, C1, C2) == pytest.approx(0, abs=1e-12 * C2 * omega)
    assert mixer.omega_r(gms, L, 0.0, C1, C2) == pytest.approx(mixer.omega_r_lossless(L, C1, C2), rel=1e-12)


def test_transfer_at_resonance_known_answer():
    # with r = 0 eq. (3) vanishes at eq. (5) whatever gms is, and eq. (1) leaves -C2 / C1
    omega = mixer.omega_r_lossless(L, C1, C2)
    for gms in (0.005, 0.015, 0.05):
        transfer = mixer.current_transfer(omega, gms, L, 0.0, C1, C2)
        assert transfer.real == pytest.approx(-C2 / C1, rel=1e-9)
        assert transfer.imag == pytest.approx(0, abs=1e-9)


def test_transfer_far_below_resonance_is_one():
    transfer = mixer.current_transfer(2 * math.pi * 1e6, 0.015, L, 19.0, C1, C2, 2.6e-3)
    # g1 takes its share at DC: gms / (gms + g1 (1 + r gms))
    assert abs(transfer) == pytest.approx(0.015 / (0.015 + 2.6e-3 * (1 + 19.0 * 0.015)), rel=1e-3)
    transfer = mixer.current_transfer(2 * math.pi * 1e6, 0.015, L, 19.0, C1, C2)
    assert abs(transfer) == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("f", [0.5e9, 2.2e9, 2.44e9, 2.7e9, 6e9])
def test_transfer_matches_node_equations(f):
    omega = 2 * math.pi * f
    args = (omega, 0.0155, 10.2e-9, 19.16, 542e-15, 52e-15, 2.59e-3)
    assert mixer.current_transfer(*args) == pytest.approx(nodal_transfer(*args), rel=1e-9)


def test_gain_known_answer_at_resonance():
    omega = mixer.omega_r_lossless(L, C1, C2)
    expected = 2 / math.pi * GM * (C2 / C1) * R_L
    assert mixer.gain(ideal(), omega / (2 * math.pi)) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.0930, rel=1e-4)


def test_gain_catches_a_factor_of_two_in_gm_or_C1():
    f = mixer.omega_r_lossless(L, C1, C2) / (2 * math.pi)
    expected = 2 / math.pi * GM * (C2 / C1) * R_L
    doubled_gm = mixer.gain(ideal(gm=2 * GM), f)
    doubled_c1 = mixer.gain(ideal(C1=2 * C1), f)
    assert doubled_gm == pytest.approx(2 * expected, rel=1e-9)
    assert abs(20 * math.log10(doubled_c1 / expected)) > 3
    # at its own resonance a doubled C1 halves the transfer
    f_moved = mixer.omega_r_lossless(L, 2 * C1, C2) / (2 * math.pi)
    assert mixer.gain(ideal(C1=2 * C1), f_moved) == pytest.approx(expected / 2, rel=1e-9)


def test_miller_sag_raises_the_gain_over_the_pin():
    # the drain swinging against the pin lowers v_pin, and the gain is per volt at the pin
    f = 2.44e9
    flat = mixer.gain(ideal(), f)
    sag = mixer.gain(ideal(H_rev=0.03 + 0.03j, H_in=0.56 - 0.49j), f)
    omega = 2 * math.pi * f
    network = (omega, 0.015, L, 0.0, C1, C2, 0.0)
    v_pin = mixer.pin_voltage(0.56 - 0.49j, 0.03 + 0.03j, GM, mixer.drain_voltage(*network))
    assert sag == pytest.approx(flat * abs(0.56 - 0.49j) / abs(v_pin), rel=1e-9)


def test_drain_voltage_matches_node_equations():
    omega = 2 * math.pi * 2.44e9
    gms, r, g1 = 0.0155, 19.16, 2.59e-3
    y1 = g1 + 1j * omega * C1
    yb = 1 / (r + 1j * omega * L)
    matrix = np.array([[y1 + yb, -yb], [-yb, gms + 1j * omega * C2 + yb]])
    v1, _ = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    assert mixer.drain_voltage(omega, gms, L, r, C1, C2, g1) == pytest.approx(v1, rel=1e-9)


def test_Z_L_known_answers():
    # L in series resonance with C1 shorts cs
    omega = 1 / math.sqrt(L * C1)
    assert abs(mixer.Z_L(omega, L, 0.0, C1, C2)) == pytest.approx(0, abs=1e-9)
    # far below, C1 and C2 in parallel
    omega = 2 * math.pi * 1e6
    assert mixer.Z_L(omega, L, 0.0, C1, C2) == pytest.approx(1 / (1j * omega * (C1 + C2)), rel=1e-6)
    # the two forms agree as g1 goes to zero
    omega = 2 * math.pi * 2.44e9
    assert mixer.Z_L(omega, L, 19.0, C1, C2, 1e-15) == pytest.approx(mixer.Z_L(omega, L, 19.0, C1, C2), rel=1e-9)


def test_noise_known_answers():
    # 4 k T gamma / G_m at 290 K, gamma 1, 20 mS
    assert mixer.V_n2(0.02, 290.0, 1.0) == pytest.approx(4 * BOLTZMANN * 290 / 0.02, rel=1e-12)
    assert mixer.G_m(1e-3, 0.2) == pytest.approx(0.01, rel=1e-12)
    assert mixer.T_s(0.2, mixer.S(0.3, 2e10)) == pytest.approx(0.2 / 1.2e10, rel=1e-12)
    # equal devices halve the noise; unequal ones in both orders
    assert mixer.v_neff2(0.02, 0.02, 1e-18, 1e-18) == pytest.approx(0.5e-18, rel=1e-12)
    forward = mixer.v_neff2(0.03, 0.01, 1e-18, 4e-18)
    assert forward == pytest.approx((9e-4 * 1e-18 + 1e-4 * 4e-18) / 16e-4, rel=1e-12)
    assert mixer.v_neff2(0.01, 0.03, 4e-18, 1e-18) == pytest.approx(forward, rel=1e-12)
    # with k = 0 only the switching term is left
    expected = 4 * BOLTZMANN * 290 * 1.0 * 400**2 * 2 * 1e-3 / (math.pi * 0.3)
    assert mixer.V_nout2(290.0, 1.0, 400.0, 0.0, 1e-3, 0.3, 0.01) == pytest.approx(expected, rel=1e-12)
    assert mixer.k(0.01, 0.0) == pytest.approx(2.0)


def noise_parameters(**changes):
    p = dict(ideal(H_in=0.7, Z_diff=1e6j), mean_m2=1.0, I=2e-3, delta_V=0.2, slope=1e10, temperature=290.0,
             gamma=1e-12, Rs=50.0, f_rf=2.44e9, f_if=10e6)
    p.update(changes)
    return p


def test_nf_of_a_noiseless_hard_switching_mixer():
    # white noise ahead of ideal switches folds from every odd harmonic: F = pi^2 / 4, 3.92 dB
    assert mixer.nf_ssb(noise_parameters()) == pytest.approx(10 * math.log10(math.pi**2 / 4), abs=1e-3)


def test_nf_rises_with_device_noise():
    quiet = mixer.nf_ssb(noise_parameters())
    assert mixer.nf_ssb(noise_parameters(gamma=1.0)) > quiet + 0.5


@pytest.mark.parametrize("name", ["gm", "C1", "L", "a1", "Z_diff", "H_in"])
def test_missing_parameter_fails(name):
    p = ideal()
    del p[name]
    with pytest.raises(ModelError, match=name):
        mixer.gain(p, 2.44e9)


@pytest.mark.parametrize("name, value", [("C1", "5e-13"), ("C1", float("nan")), ("L", -1e-8), ("gms", None),
                                         ("r", True), ("gm", "0.04"), ("gm", complex(float("inf"), 0)),
                                         ("Z_diff", 0), ("A_sf", float("nan"))])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ModelError):
        mixer.gain(ideal(**{name: value}), 2.44e9)


def test_noise_needs_every_parameter():
    p = noise_parameters()
    del p["mean_m2"]
    with pytest.raises(ModelError, match="mean_m2"):
        mixer.nf_ssb(p)
