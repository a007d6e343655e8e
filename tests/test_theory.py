"""The equation code (science/theory.py): the paper's two numbers, each with a case just past
the nearest-mV window on both sides that must fail, and the equations' consistency with each other."""
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "science"))
import theory  # noqa: E402

T = 27.0   # degC, the paper's phi_t = 25.9 mV


def test_phi_t_at_27c():
    assert abs(theory.phi_t(T) - 0.025865) < 1e-6


def test_eq6_gives_46_mv_for_n_1p3_k5():
    v = theory.vddh_tist(1.3, 5.0, T)
    assert theory.rounds_to_mv(v, 46), v


def test_eq1_gives_75_mv():
    v = theory.vddh_classical(T)
    assert theory.rounds_to_mv(v, 75), v


# Just inside and just past the nearest-mV window: n (eq. 6) or the temperature (eq. 1) chosen so the
# equation lands 0.01 mV inside or outside 45.5 / 46.5 and 74.5 / 75.5 mV.
@pytest.mark.parametrize("v_mv,passes", [(46.49, True), (46.51, False), (45.51, True), (45.49, False)])
def test_eq6_window_edges(v_mv, passes):
    n = theory.n_for_vddh(v_mv * 1e-3, 5.0, T)
    v = theory.vddh_tist(n, 5.0, T)
    assert abs(v * 1e3 - v_mv) < 1e-9
    assert theory.rounds_to_mv(v, 46) == passes


@pytest.mark.parametrize("v_mv,passes", [(75.49, True), (75.51, False), (74.51, True), (74.49, False)])
def test_eq1_window_edges(v_mv, passes):
    t = theory.temp_for_classical(v_mv * 1e-3)
    v = theory.vddh_classical(t)
    assert abs(v * 1e3 - v_mv) < 1e-9
    assert theory.rounds_to_mv(v, 75) == passes


@pytest.mark.parametrize("n,k", [(1.0, 5.0), (1.3, 5.0), (1.3, 1.0), (1.3, 0.2), (1.5, 3.0)])
def test_eq6_is_the_pole_of_eq4(n, k):
    """At V_DDH of eq. (6), the inverter gain equals eq. (5) and eq. (4) diverges."""
    v = theory.vddh_tist(n, k, T)
    a = theory.inverter_gain(v, n, T)
    assert abs(a - theory.tist_pole_gain(k)) < 1e-12
    assert abs(theory.tist_gain(a * (1 - 1e-9), k)) > 1e6
    # below the onset the TI-ST amplifies (same sign as A_V), above it the sign flips (hysteresis)
    below, above = theory.inverter_gain(0.9 * v, n, T), theory.inverter_gain(1.1 * v, n, T)
    assert theory.tist_gain(below, k) > 0 > theory.tist_gain(above, k)


def test_onset_falls_with_k_and_rises_with_n():
    ks = [theory.vddh_tist(1.3, k, T) for k in (0.2, 1.0, 5.0)]
    assert ks[0] > ks[1] > ks[2]
    assert theory.vddh_tist(1.5, 5.0, T) > theory.vddh_tist(1.3, 5.0, T)
    # K -> infinity with n = 1: 2 phi_t ln 2, the unity-gain limit of the CMOS inverter
    assert abs(theory.vddh_tist(1.0, 1e12, T) - 2 * theory.phi_t(T) * math.log(2)) < 1e-9


@pytest.mark.parametrize("n,k", [(0, 5), (1.3, 0), (-1, 1)])
def test_eq6_rejects_bad_input(n, k):
    with pytest.raises(ValueError):
        theory.vddh_tist(n, k, T)
