import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
HALF_POWER = 1 / math.sqrt(2)


@dataclass(frozen=True)
class Transadmittance:
    """Gm(s) = gm (1 + s tau), the lead of the OTA's source nodes in tau."""

    gm: float
    tau: float = 0.0

    @classmethod
    def from_phasor(cls, value, frequency_hz):
        """The lead form through one complex reading at one frequency."""
        if value.real <= 0:
            raise ValueError(f"transadmittance {value} has no positive real part")
        return cls(value.real, value.imag / (2 * math.pi * frequency_hz * value.real))

    def __call__(self, s):
        return self.gm * (1 + s * self.tau)


@dataclass(frozen=True)
class Biquad:
    """Half-circuit of one side: C1 and G1 at V1, C2 and G2 at Vout, OTA1 from V1 to Vout and
    OTA3 back from Vout to V1. Currents and voltages are per side."""

    c1: float
    g1: float
    c2: float
    g2: float
    gm1: Transadmittance
    gm3: Transadmittance

    def y11(self, s):
        return s * self.c1 + self.g1

    def y22(self, s):
        return s * self.c2 + self.g2

    def denominator(self, s):
        return self.y11(s) * self.y22(s) + self.gm1(s) * self.gm3(s)

    def response(self, frequency_hz):
        """Vout over the input current at V1."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return self.gm1(s) / self.denominator(s)

    def from_vout_node(self, frequency_hz):
        """Vout over a current injected at Vout."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return self.y11(s) / self.denominator(s)

    # SECOND-ORDER FORM
    # With Gm(s) = gm (1 + s tau) the denominator stays a quadratic a2 s^2 + a1 s + a0.
    def coefficients(self):
        product = self.gm1.gm * self.gm3.gm
        a2 = self.c1 * self.c2 + product * self.gm1.tau * self.gm3.tau
        a1 = self.c1 * self.g2 + self.c2 * self.g1 + product * (self.gm1.tau + self.gm3.tau)
        a0 = self.g1 * self.g2 + product
        return a2, a1, a0

    def f0_hz(self):
        a2, _, a0 = self.coefficients()
        if a2 <= 0 or a0 <= 0:
            raise ValueError("the denominator has no positive natural frequency")
        return math.sqrt(a0 / a2) / (2 * math.pi)

    def q(self):
        a2, a1, a0 = self.coefficients()
        if a1 <= 0:
            raise ValueError("the poles are not in the left half-plane")
        return math.sqrt(a0 * a2) / a1

    def transimpedance_ohm(self):
        """Passband Vout over Iin, both differential, which is twice the half-circuit's."""
        return 2 * abs(complex(self.response(0.0)))

    def cutoff_hz(self):
        """Lowest frequency where the response falls 3 dB below its value at DC."""
        self.q()
        reference = abs(complex(self.response(0.0)))
        f0 = self.f0_hz()
        grid = np.logspace(math.log10(f0 / 100), math.log10(f0 * 100), 4001)
        below = np.nonzero(np.abs(self.response(grid)) < reference * HALF_POWER)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError("the response does not fall 3 dB within two decades of f0")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(complex(self.response(middle))) < reference * HALF_POWER:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def oscillation_hz(self):
        """Frequency at which the poles sit on the jw axis once G1 has settled to hold them there.
        The imaginary part of the denominator at jw sets G1, and the real part then sets w."""
        product = self.gm1.gm * self.gm3.gm
        g1 = -(self.c1 * self.g2 + product * (self.gm1.tau + self.gm3.tau)) / self.c2
        numerator = g1 * self.g2 + product
        denominator = self.c1 * self.c2 + product * self.gm1.tau * self.gm3.tau
        if numerator <= 0:
            raise ValueError("no oscillation: the loss at Vout outweighs the loop")
        return math.sqrt(numerator / denominator) / (2 * math.pi)


# NOISE
def thermal_current(resistance_ohm, temperature_c):
    """Density of a resistor's noise current, in A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / resistance_ohm)


def input_noise(biquad, frequency_hz, ota_noise, mixer_ohm, temperature_c):
    """Input-referred differential noise current density. Each OTA's noise is a floating current
    across its outputs: OTA2's and OTA3's land at V1 beside the input, OTA1's at Vout, referred back
    through Y11 / Gm1. The mixer's resistor lies across the input itself."""
    noise1, noise2, noise3 = ota_noise
    s = 2j * math.pi * frequency_hz
    refer1 = abs(biquad.y11(s) / biquad.gm1(s))
    mixer = thermal_current(mixer_ohm, temperature_c)
    return math.sqrt((noise1 * refer1) ** 2 + noise2 ** 2 + noise3 ** 2 + mixer ** 2)


# DISTORTION
def im3_dbc(biquad, g3, f1_hz, f2_hz, tone_v):
    """Worse of the two third-order products against a tone, for two output tones of tone_v peak
    a side. Each OTA follows i = g1 v + g3 v^3: OTA1 sees V1 and drives Vout, OTA2 sees V1 and
    drives V1 as a loss, OTA3 sees Vout and drives V1."""
    g3_1, g3_2, g3_3 = g3
    worst = None
    for fa, fb in ((f1_hz, f2_hz), (f2_hz, f1_hz)):
        sa, sb = 2j * math.pi * fa, 2j * math.pi * fb
        v1_a = biquad.y22(sa) * tone_v / biquad.gm1(sa)
        v1_b = biquad.y22(sb) * tone_v / biquad.gm1(sb)

        # Phasor of v^3 at 2 fa - fb is 3/4 Va^2 conj(Vb)
        at_v1 = -0.75 * g3_2 * v1_a ** 2 * np.conj(v1_b) - 0.75 * g3_3 * tone_v ** 3
        at_vout = 0.75 * g3_1 * v1_a ** 2 * np.conj(v1_b)

        product = 2 * fa - fb
        vout = complex(biquad.response(product)) * at_v1 + complex(biquad.from_vout_node(product)) * at_vout
        ratio = abs(vout) / tone_v
        worst = ratio if worst is None else max(worst, ratio)
    if worst <= 0:
        raise ValueError("no third-order product")
    return 20 * math.log10(worst)
