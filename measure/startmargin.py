from pathlib import Path

import numpy as np

from measure import MeasureError, wrdata

# TWO-PORT
# Port 1 is V1 and port 2 the negative-resistance stage's output ahead of its switches. The deck
# drives each port in turn with a unit AC current and writes v1 and o2 for each run, so the first
# run gives Z11 and Z21 and the second Z12 and Z22. The stage's transadmittance g is the
# non-reciprocal part, Y12 - Y21. Scaling g by k adds (k - 1) g Y12 to det Y, which vanishes on the
# jw axis where
#
#   k = 1 + det Z / ((Z21 - Z12) Z12)
#
# is real. The smallest positive such k is the scale at which the poles first reach the axis.


def critical_scale(z11, z21, z12, z22):
    """k(jw): the scale on g that would put a pole at each frequency of the sweep."""
    z11, z21, z12, z22 = (np.asarray(z, dtype=complex) for z in (z11, z21, z12, z22))
    if not (z11.shape == z21.shape == z12.shape == z22.shape) or z11.ndim != 1:
        raise MeasureError("the four two-port vectors differ in length")
    transfer = (z21 - z12) * z12
    if np.any(transfer == 0):
        raise MeasureError("the stage's transadmittance or the coupling vanishes in the sweep")
    return 1 + (z11 * z22 - z12 * z21) / transfer


def transadmittance(z11, z21, z12, z22):
    z11, z21, z12, z22 = (np.asarray(z, dtype=complex) for z in (z11, z21, z12, z22))
    return (z21 - z12) / (z11 * z22 - z12 * z21)


def start_margin(freq, z11, z21, z12, z22):
    """Start margin 1/k, the frequency where the poles cross, and g there (complex, in S)."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive, strictly increasing, three points or more")
    scale = critical_scale(z11, z21, z12, z22)
    if scale.shape != freq.shape:
        raise MeasureError("frequency and two-port vectors differ in length")
    if not np.all(np.isfinite(scale)):
        raise MeasureError("the two-port is singular somewhere in the sweep")

    crossings = []
    imag = scale.imag
    for index in np.nonzero(np.sign(imag[:-1]) * np.sign(imag[1:]) < 0)[0]:
        fraction = imag[index] / (imag[index] - imag[index + 1])
        k = scale.real[index] + fraction * (scale.real[index + 1] - scale.real[index])
        log_f = np.log(freq[index]) + fraction * np.log(freq[index + 1] / freq[index])
        if k > 0:
            crossings.append((k, float(np.exp(log_f)), index, fraction))
    if not crossings:
        raise MeasureError("no positive scale puts a pole on the jw axis inside the sweep")

    k, f_cross, index, fraction = min(crossings)
    g = transadmittance(z11, z21, z12, z22)
    g_cross = g[index] + fraction * (g[index + 1] - g[index])
    if g_cross.real <= 0:
        raise MeasureError(f"the stage is a loss where the poles cross ({g_cross:.3g} S), "
                           "so the runs are swapped or the stage is crossed")
    return 1 / k, f_cross, complex(g_cross)


def from_runs(folder, driven_v1="margin_v1.txt", driven_o2="margin_o2.txt"):
    folder = Path(folder)
    freq, (z11, z21) = wrdata.columns(folder / driven_v1, 2, complex_vectors=True)
    freq_o2, (z12, z22) = wrdata.columns(folder / driven_o2, 2, complex_vectors=True)
    if freq.shape != freq_o2.shape or not np.allclose(freq, freq_o2, rtol=1e-9, atol=0):
        raise MeasureError("the two runs were not swept over the same frequencies")
    return start_margin(freq, z11, z21, z12, z22)
