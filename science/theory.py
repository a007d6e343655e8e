"""The Schmitt-trigger equations of "Analysis and Design of the Three-Inverter Schmitt Trigger for Supply
Voltages Down to 50 mV" (Fernandes, Galup-Montoro and Schneider).

Used to put a predicted onset beside every simulated one; never as a pass mark.

    eq. (1)  classical ST:   V_DDH = 2 phi_t ln(2 + sqrt 5)                  (75 mV at 300 K)
    eq. (4)  TI-ST gain at V_I = V_Z = V_O = VDD/2:  A_V / (1 + K (1 - A_V^2))
    eq. (5)  the pole of (4):  A_V = sqrt(1 + g_m1 / g_m3) = sqrt(1 + 1/K)
    eq. (6)  TI-ST onset:    V_DDH = 2 phi_t ln(1 + n sqrt((1 + K) / K))    (46 mV for n = 1.3, K = 5)

The inverter gain at VDD/2 from the weak-inversion model (2) is g_m/g_md = (exp(VDD / 2 phi_t) - 1) / n
(section III); eq. (6) is that gain set equal to eq. (5).
"""
import math

K_B = 1.380649e-23      # J/K (exact, SI 2019)
Q_E = 1.602176634e-19   # C (exact, SI 2019)
T0 = 273.15             # K at 0 degC


def phi_t(temp_c):
    """Thermal voltage kT/q in volts at temp_c degrees Celsius."""
    return K_B * (T0 + temp_c) / Q_E


def inverter_gain(vdd, n, temp_c):
    """|A_V| of a balanced weak-inversion inverter at V_I = V_O = VDD/2 (section III)."""
    return (math.exp(vdd / (2 * phi_t(temp_c))) - 1) / n


def tist_gain(a_v, k):
    """Eq. (4): TI-ST small-signal gain from the inverter gain A_V and K = S3/S1 (J = 1)."""
    return a_v / (1 + k * (1 - a_v * a_v))


def tist_pole_gain(k):
    """Eq. (5): the inverter gain at which eq. (4) goes to infinity (hysteresis onset)."""
    return math.sqrt(1 + 1 / k)


def vddh_tist(n, k, temp_c):
    """Eq. (6): minimum supply for hysteresis of a TI-ST, volts."""
    if n <= 0 or k <= 0:
        raise ValueError(f"eq. (6) needs n > 0 and K > 0 (n={n}, K={k})")
    return 2 * phi_t(temp_c) * math.log(1 + n * math.sqrt((1 + k) / k))


def vddh_classical(temp_c):
    """Eq. (1): minimum supply for hysteresis of the classical six-transistor ST, volts."""
    return 2 * phi_t(temp_c) * math.log(2 + math.sqrt(5))


def n_for_vddh(vddh, k, temp_c):
    """Eq. (6) solved for n: the slope factor that gives onset `vddh` (volts)."""
    return (math.exp(vddh / (2 * phi_t(temp_c))) - 1) / math.sqrt((1 + k) / k)


def temp_for_classical(vddh):
    """Eq. (1) solved for the temperature (degC) at which the classical onset is `vddh` volts."""
    return vddh * Q_E / (2 * K_B * math.log(2 + math.sqrt(5))) - T0


def rounds_to_mv(v, mv):
    """The unit test's gate: `v` volts is `mv` to the nearest millivolt."""
    return round(v * 1e3) == mv
