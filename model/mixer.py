# Gain and noise of the Samrix core after "An Improved Active Mixer Architecture for Millimeter Wave Applications"
import math

BOLTZMANN = 1.380649e-23
T0 = 290.0

# The paper's equations (1) to (5) and (20) to (22) hold with its C2 at the transconductor's
# drain and its C1 at the switches' sources (solve the two nodes and they agree only that way).
# We keep our own names, C1 at gmd and C2 at cs, so the two are exchanged in every formula
# below against the printed ones.


class ModelError(ValueError):
    pass


def _check(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {value!r}")
        if value < 0:
            raise ModelError(f"{name} is negative: {value!r}")


# Section II, gain

def G(omega, gms, L, r, C1, C2):
    """Eq. (2), real part of the network's denominator.

    G = gms (1 - L C1 w^2) - r C1 C2 w^2
    gms switch conductance at cs, L and r the inductor, C1 at gmd, C2 at cs.
    """
    _check(omega=omega, gms=gms, L=L, r=r, C1=C1, C2=C2)
    return gms * (1 - L * C1 * omega**2) - r * C1 * C2 * omega**2


def H(omega, gms, L, r, C1, C2):
    """Eq. (3), imaginary part of the network's denominator.

    H = C2 w + gms r C1 w + C1 w (1 - L C2 w^2)
    """
    _check(omega=omega, gms=gms, L=L, r=r, C1=C1, C2=C2)
    return C2 * omega + gms * r * C1 * omega + C1 * omega * (1 - L * C2 * omega**2)


def drain_loss(omega, gms, L, r, C2, g1):
    """Our term for the transconductor's output conductance g1 at gmd, which the paper leaves out.

    With C1 replaced by g1 + j w C1 the denominator gains g1 (1 + (r + j w L)(gms + j w C2)).
    """
    _check(omega=omega, gms=gms, L=L, r=r, C2=C2, g1=g1)
    return g1 * (1 + complex(r, omega * L) * complex(gms, omega * C2))


def network_denominator(omega, gms, L, r, C1, C2, g1=0.0):
    """The network's denominator, G + j H of eq. (2) and (3) with our drain loss added."""
    return complex(G(omega, gms, L, r, C1, C2), H(omega, gms, L, r, C1, C2)) + drain_loss(omega, gms, L, r, C2, g1)


def current_transfer(omega, gms, L, r, C1, C2, g1=0.0):
    """Eq. (1) without its switching factor and load: the share of the transconductor's
    current that reaches the switches.

    i_s / (gm v_rf) = gms / (G + j H + drain loss)
    """
    return gms / network_denominator(omega, gms, L, r, C1, C2, g1)


def omega_r(gms, L, r, C1, C2):
    """Eq. (4), resonance of the loaded network.

    w_r = sqrt((C1 + C2 + r gms C1) / (L C1 C2))
    """
    _check(gms=gms, L=L, r=r, C1=C1, C2=C2)
    if L <= 0 or C1 <= 0 or C2 <= 0:
        raise ModelError("L, C1 and C2 must be positive")
    return math.sqrt((C1 + C2 + r * gms * C1) / (L * C1 * C2))


def omega_r_lossless(L, C1, C2):
    """Eq. (5) and (22), resonance for gms r << 1: L against C1 in series with C2.

    w_r = 1 / sqrt(L C1 C2 / (C1 + C2))
    """
    _check(L=L, C1=C1, C2=C2)
    if L <= 0 or C1 <= 0 or C2 <= 0:
        raise ModelError("L, C1 and C2 must be positive")
    return 1 / math.sqrt(L * C1 * C2 / (C1 + C2))


def drain_voltage(omega, gms, L, r, C1, C2, g1=0.0):
    """Voltage at gmd per unit of the transconductor's short-circuit current (our term).

    V_gmd / I_sc = (1 + (r + j w L)(gms + j w C2)) / (G + j H + drain loss)
    """
    return (1 + complex(r, omega * L) * complex(gms, omega * C2)) / network_denominator(omega, gms, L, r, C1, C2, g1)


def pin_voltage(H_in, H_rev, gm, v_gmd):
    """RF pin voltage per volt of source EMF with the drain loaded (our term).

    v_pin = H_in + H_rev gm H_in V_gmd, with H_in the pin over the EMF with gmd held,
    H_rev the pin per volt at gmd, and gm H_in the short-circuit current per volt of EMF.
    The drain swings against the pin through Mn1's and Mp1's gate-drain capacitance, so
    the pin sags below H_in, as in the Miller effect.
    """
    return H_in + H_rev * gm * H_in * v_gmd


def A_v(gm, transfer, H_in, v_pin, a1, Z_diff, A_sf):
    """Eq. (1) for our single-balanced pair, differential IF over RF pin voltage.

    A_v = (a1 / 4) |gm H_in T / v_pin| |Z_diff| |A_sf|
    gm = gm_n + gm_p, the short-circuit transconductance from the pin, T the current transfer,
    v_pin the loaded pin per volt of EMF, a1 the LO fundamental of the incremental steering,
    Z_diff the differential load at the IF, A_sf the IF followers' gain into 2 pF. With ideal
    switching a1 = 4 / pi, Z_diff = 2 R_L and v_pin = H_in, which gives (2 / pi) gm |T| R_L,
    the paper's eq. (1) with 2 / pi for its 4 / pi.
    """
    _check(a1=a1, Z_diff=abs(Z_diff), A_sf=abs(A_sf))
    return a1 / 4 * abs(gm * H_in * transfer / v_pin) * abs(Z_diff) * abs(A_sf)


# Section IV, noise

def v_neff2(gmn, gmp, vn2, vp2):
    """Eq. (12), white noise of Mn1 and Mp1 referred to the RF input.

    v_neff^2 = (gmn^2 vn^2 + gmp^2 vp^2) / (gmn + gmp)^2
    """
    _check(gmn=gmn, gmp=gmp, vn2=vn2, vp2=vp2)
    if gmn + gmp <= 0:
        raise ModelError("gmn + gmp must be positive")
    return (gmn**2 * vn2 + gmp**2 * vp2) / (gmn + gmp) ** 2


def V_n2(G_m, temperature, gamma):
    """Eq. (17), a transistor's input-referred white noise, V_n^2 = 4 k T gamma / G_m."""
    _check(G_m=G_m, temperature=temperature, gamma=gamma)
    if G_m <= 0:
        raise ModelError("G_m must be positive")
    return 4 * BOLTZMANN * temperature * gamma / G_m


def G_m(I, delta_V):
    """Eq. (18), the pair's transconductance at balance, G_m = 2 I / dV."""
    _check(I=I, delta_V=delta_V)
    if delta_V <= 0:
        raise ModelError("delta_V must be positive")
    return 2 * I / delta_V


def T_s(delta_V, S):
    """Eq. (18), time that both switches conduct at each crossing, T_s = dV / S."""
    _check(delta_V=delta_V, S=S)
    if S <= 0:
        raise ModelError("S must be positive")
    return delta_V / S


def S(A, omega_lo):
    """Eq. (19), slope of the differential LO at its crossing, S = 2 A w_LO."""
    _check(A=A, omega_lo=omega_lo)
    return 2 * A * omega_lo


def Z_L(omega, L, r, C1, C2, g1=0.0):
    """Eq. (20) and (21), the network's impedance seen from cs.

    Z_L = G / H, G = (1 - L C1 w^2) + j r C1 w, H = j w (C1 + C2 - L C1 C2 w^2) - r C1 C2 w^2,
    and with g1 at gmd (our term) Z_L = (1 + Zb Y1) / (Y1 + j w C2 (1 + Zb Y1)),
    Zb = r + j w L, Y1 = g1 + j w C1.
    """
    _check(omega=omega, L=L, r=r, C1=C1, C2=C2, g1=g1)
    branch = complex(r, omega * L)
    y1 = complex(g1, omega * C1)
    if g1 == 0:
        numerator = complex(1 - L * C1 * omega**2, r * C1 * omega)
        denominator = complex(-r * C1 * C2 * omega**2, omega * (C1 + C2 - L * C1 * C2 * omega**2))
    else:
        numerator = 1 + branch * y1
        denominator = y1 + 1j * omega * C2 * numerator
    if denominator == 0:
        raise ModelError("Z_L has no finite value at this frequency")
    return numerator / denominator


def k(G_m, Z_L):
    """Eq. (17), k(w) = G_m2 / G_m = 1 / (0.5 + G_m Z_L(w))."""
    return 1 / (0.5 + G_m * Z_L)


def V_nout2(temperature, gamma, R_L, k, I, A, G_m):
    """Eq. (17) to (19) combined, the switches' differential output noise density.

    V_nout^2 = 4 k T gamma R_L^2 ((1 - |k|^2 / 4) 2 I / (pi A) + 0.5 G_m |k|^2)
    """
    _check(temperature=temperature, gamma=gamma, R_L=R_L, I=I, A=A, G_m=G_m)
    if A <= 0:
        raise ModelError("A must be positive")
    k2 = abs(k) ** 2
    return 4 * BOLTZMANN * temperature * gamma * R_L**2 * ((1 - k2 / 4) * 2 * I / (math.pi * A) + 0.5 * G_m * k2)


# Our composition

PARAMETERS = ("gm", "g1", "C1", "C2", "L", "r", "gms", "a1", "mean_m2", "Z_diff", "A_sf",
              "H_in", "H_rev", "I", "delta_V", "slope", "temperature", "gamma", "Rs", "f_rf", "f_if")
GAIN = ("gm", "g1", "C1", "C2", "L", "r", "gms", "a1", "Z_diff", "A_sf", "H_in", "H_rev")
COMPLEX = ("gm", "Z_diff", "A_sf", "H_in", "H_rev")
# H_rev may be zero (no coupling from the drain back to the pin); the others carry the signal
NONZERO = ("gm", "Z_diff", "A_sf", "H_in")


def parameters(p, names=PARAMETERS):
    """The named parameters, each checked: present, a number, finite, not negative unless it
    is one of the complex ones, and those that carry the signal not zero."""
    checked = {}
    for name in names:
        if name not in p:
            raise ModelError(f"parameter {name} is missing")
        value = p[name]
        if name in COMPLEX:
            if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
                raise ModelError(f"{name} is not a number: {value!r}")
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ModelError(f"{name} is not finite: {value!r}")
            if value == 0 and name in NONZERO:
                raise ModelError(f"{name} is zero")
            checked[name] = complex(value)
        else:
            _check(**{name: value})
            checked[name] = float(value)
    return checked


def gain(p, f_rf):
    """Conversion gain (a ratio) at f_rf, eq. (1) to (3) with our terms."""
    p = parameters(p, GAIN)
    _check(f_rf=f_rf)
    omega = 2 * math.pi * f_rf
    network = (omega, p["gms"], p["L"], p["r"], p["C1"], p["C2"], p["g1"])
    v_pin = pin_voltage(p["H_in"], p["H_rev"], p["gm"], drain_voltage(*network))
    return A_v(p["gm"], current_transfer(*network), p["H_in"], v_pin, p["a1"], p["Z_diff"], p["A_sf"])


def gain_db(p, f_rf):
    return 20 * math.log10(gain(p, f_rf))


def nf_ssb(p):
    """SSB noise figure in dB from the model's parameters (a dict).

    F = fold (1 + (4 k T gamma |gm| + 4 k T r |Y1|^2) / (4 k T0 Rs |gm H_in|^2))
        + (V_nout^2 + 4 k T Re Z_diff) / (4 k T0 Rs |G_L|^2)
    fold = mean(m^2) / (a1 / 2)^2 folds the white noise ahead of the switches from every
    sideband of every LO harmonic (pi^2 / 4 for hard switching). Eq. (12) with
    vn^2 = 4 k T gamma / gmn and vp^2 = 4 k T gamma / gmp is 4 k T gamma / (gmn + gmp) at
    the input, a drain current noise of 4 k T gamma gm. The inductor's loss r adds a current
    4 k T r |Y1|^2 at gmd. G_L is the gain from the EMF to the load nodes. The followers'
    own noise is not modelled.
    """
    p = parameters(p)
    omega = 2 * math.pi * p["f_rf"]
    omega_lo = 2 * math.pi * (p["f_rf"] - p["f_if"])
    kelvin = p["temperature"]
    i_sc = abs(p["gm"] * p["H_in"])
    y1 = complex(p["g1"], omega * p["C1"])

    devices = 4 * BOLTZMANN * kelvin * p["gamma"] * abs(p["gm"]) + 4 * BOLTZMANN * kelvin * p["r"] * abs(y1) ** 2
    source = 4 * BOLTZMANN * T0 * p["Rs"]
    fold = p["mean_m2"] / (p["a1"] / 2) ** 2

    network = (omega, p["gms"], p["L"], p["r"], p["C1"], p["C2"], p["g1"])
    gain_load = p["a1"] / 4 * i_sc * abs(current_transfer(*network)) * abs(p["Z_diff"])
    pair = G_m(p["I"], p["delta_V"])
    A = p["slope"] / (2 * omega_lo)
    impedance = Z_L(omega_lo, p["L"], p["r"], p["C1"], p["C2"], p["g1"])
    switches = V_nout2(kelvin, p["gamma"], abs(p["Z_diff"]) / 2, k(pair, impedance), p["I"], A, pair)
    loads = 4 * BOLTZMANN * kelvin * p["Z_diff"].real

    factor = fold * (1 + devices / (source * i_sc**2)) + (switches + loads) / (source * gain_load**2)
    return 10 * math.log10(factor)
