"""RF figures at 2.45 GHz from the ac and noise plots: gain, input reflection, noise figure.

The source is an EMF behind Rs = 50 ohm into RFIN; the output is the mixer gate, node mixg.
Every quantity is taken at F0 by linear interpolation in frequency between the nearest points.
figures() reads its vectors through Plot.finite (design review W1): a NaN in any of them fails with
the vector's name and raw file; the functions below refuse values that are not finite as well, so
that no NaN reaches a comparison (a NaN reflection once fell into the exact-match floor).
"""

import cmath
import math

import numpy as np

from . import GrenloError

F0 = 2.45e9  # Hz, the channel centre
RS = 50.0  # ohm, source resistance
K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, the reference temperature of the noise figure
S11_FLOOR_DB = -100.0  # dB: an exact match (Zin = Rs) reads as this floor, not as log(0)


def at_f0(frequency, values, f0=F0):
    """values (real or complex) at f0, linear in frequency between the nearest points."""
    frequency = np.real(np.asarray(frequency))
    values = np.asarray(values)
    if len(frequency) < 1 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise GrenloError("the frequency vector is empty, not finite or not increasing")
    if len(values) != len(frequency) or not np.all(np.isfinite(values)):
        raise GrenloError(f"the values are {len(values)} for {len(frequency)} frequencies, or not finite")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise GrenloError(f"{f0 / 1e9:g} GHz is outside the swept range {frequency[0] / 1e9:g}-{frequency[-1] / 1e9:g} GHz")
    if np.iscomplexobj(values):
        return complex(np.interp(f0, frequency, values.real), np.interp(f0, frequency, values.imag))
    return float(np.interp(f0, frequency, values))


def transfer(v_emf, v_mixg):
    """H = V(mixg) / EMF."""
    if not (cmath.isfinite(v_emf) and cmath.isfinite(v_mixg)):
        raise GrenloError(f"V(emf) = {v_emf} or V(mixg) = {v_mixg} at F0 is not finite")
    if v_emf == 0:
        raise GrenloError("V(emf) is zero at F0: the ac source is missing")
    return v_mixg / v_emf


def gain_db(v_emf, v_mixg):
    """Voltage gain, 20 log10 |V(mixg) / EMF|."""
    return 20 * math.log10(abs(transfer(v_emf, v_mixg)))


def z_in(v_emf, v_rfin):
    """Input impedance at RFIN: V(rfin) over the current through Rs, (V(emf) - V(rfin)) / Rs."""
    return v_rfin / ((v_emf - v_rfin) / RS)


def s11_db(v_emf, v_rfin):
    """Input reflection in dB, Gamma = (Zin - Rs) / (Zin + Rs), floored at S11_FLOOR_DB (an exact
    match reads as the floor); a value that is not finite fails (design review W1)."""
    if not (cmath.isfinite(v_emf) and cmath.isfinite(v_rfin)):
        raise GrenloError(f"V(emf) = {v_emf} or V(rfin) = {v_rfin} at F0 is not finite: no S11")
    if v_emf == v_rfin:
        raise GrenloError("V(emf) = V(rfin) at F0: no current enters RFIN, S11 is undefined")
    zin = z_in(v_emf, v_rfin)
    gamma = abs((zin - RS) / (zin + RS))
    if not math.isfinite(gamma):
        raise GrenloError(f"|Gamma| = {gamma} at F0 is not finite")
    return max(S11_FLOOR_DB, 20 * math.log10(gamma)) if gamma > 0 else S11_FLOOR_DB


def nf_db(onoise, h, temp_c):
    """Noise figure with the source counted at 290 K, whatever the circuit temperature T (temp_c in
    deg C; a noise factor below 1, which no network has, fails):
    F = (Sout - 4kT Rs |H|^2 + 4k 290 Rs |H|^2) / (4k 290 Rs |H|^2), Sout = onoise^2 in V^2/Hz."""
    if not (math.isfinite(onoise) and cmath.isfinite(h) and math.isfinite(temp_c)):
        raise GrenloError(f"onoise = {onoise}, H = {h} or the temperature {temp_c} C is not finite: no noise figure")
    t = temp_c + 273.15
    sout = onoise**2
    source_t = 4 * K_BOLTZMANN * t * RS * abs(h) ** 2
    source_t0 = 4 * K_BOLTZMANN * T0 * RS * abs(h) ** 2
    f = (sout - source_t + source_t0) / source_t0
    if not f >= 1:
        raise GrenloError(f"noise factor {f:.6g} is below 1: the output noise is below the source's own "
                          f"(a temperature in the wrong unit, or a noise plot that is not this circuit's)")
    return 10 * math.log10(f)


def figures(ac, noise, temp_c, f0=F0):
    """gain_db, s11_db and nf_db at f0 from an ac plot (frequency, v(emf), v(rfin), v(mixg))
    and a noise plot (frequency, onoise_spectrum in V/sqrt(Hz)), both rawfile.Plot; temp_c is the
    circuit's, in deg C. Each vector is checked finite at every point first (Plot.finite)."""
    ac = ac.finite("frequency", "v(emf)", "v(rfin)", "v(mixg)")
    noise = noise.finite("frequency", "onoise_spectrum")
    v_emf = at_f0(ac["frequency"], ac["v(emf)"], f0)
    v_rfin = at_f0(ac["frequency"], ac["v(rfin)"], f0)
    v_mixg = at_f0(ac["frequency"], ac["v(mixg)"], f0)
    sout = at_f0(noise["frequency"], np.abs(noise["onoise_spectrum"]) ** 2, f0)
    return {
        "gain_db": gain_db(v_emf, v_mixg),
        "s11_db": s11_db(v_emf, v_rfin),
        "nf_db": nf_db(math.sqrt(sout), transfer(v_emf, v_mixg), temp_c),
    }
