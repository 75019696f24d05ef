"""Behavioural model of the Q-enhanced LNA: the tank's admittance, its change with swing, the match and the noise."""

import math
from dataclasses import dataclass

import numpy as np

from qtank.measure import peak

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
SOURCE_OHMS = 50.0      # differential source, 25 ohm a side
COMPRESSION_DB = 1.0


class ModelError(ValueError):
    pass


def emf_peak(power_dbm):
    """Peak EMF of a 50 ohm source whose available power is power_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def power_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)


# TANK INDUCTORS
@dataclass(frozen=True)
class Inductor:
    """Two lumped inductors, one from each tank node to the supply, with the series R that gives q at q_hz."""
    henry: float
    q: float
    q_hz: float

    def admittance(self, f):
        series = 2 * math.pi * self.q_hz * self.henry / self.q
        return 1 / (2 * (series + 2j * math.pi * np.asarray(f) * self.henry))


# BLOCKS ON THE TANK
@dataclass(frozen=True)
class Block:
    """Differential admittance of one block across the tank.

    Small signal, G(f) = g0 + g2 (f / f0)^2 and a constant C. With a tone of peak differential swing A
    at the tone frequency, G and C move by the describing-function changes dg(A) and dc(A), tabulated
    against A and interpolated linearly.
    """
    name: str
    g0: float
    g2: float
    c: float
    f0: float
    amplitudes: tuple = (0.0,)
    dg: tuple = (0.0,)
    dc: tuple = (0.0,)
    noise: float = 0.0  # differential noise current density at the tank, A^2/Hz

    def __post_init__(self):
        if not (len(self.amplitudes) == len(self.dg) == len(self.dc)) or len(self.amplitudes) < 1:
            raise ModelError(f"block {self.name}: amplitude, dg and dc tables differ in length")
        if any(b <= a for a, b in zip(self.amplitudes, self.amplitudes[1:])):
            raise ModelError(f"block {self.name}: amplitudes must rise")

    def admittance(self, f, amplitude=0.0):
        if amplitude > self.amplitudes[-1] * (1 + 1e-9):
            raise ModelError(f"block {self.name}: swing {amplitude:.4g} V is beyond its table ({self.amplitudes[-1]:.4g} V)")
        f = np.asarray(f)
        g = self.g0 + self.g2 * (f / self.f0) ** 2 + np.interp(amplitude, self.amplitudes, self.dg)
        c = self.c + np.interp(amplitude, self.amplitudes, self.dc)
        return g + 2j * math.pi * f * c


# MATCH AND INPUT STAGE
@dataclass(frozen=True)
class Match:
    """Current into the tank per volt of source EMF, linear in frequency about f0."""
    gm: complex
    slope: complex
    f0: float

    def transconductance(self, f):
        return self.gm + self.slope * (np.asarray(f) - self.f0)


# WHOLE LNA
@dataclass(frozen=True)
class Lna:
    inductor: Inductor
    blocks: tuple
    match: Match

    def admittance(self, f, amplitude=0.0):
        return self.inductor.admittance(f) + sum(block.admittance(f, amplitude) for block in self.blocks)

    def gain(self, f, amplitude=0.0):
        """Tank voltage per volt of EMF."""
        return self.match.transconductance(f) / self.admittance(f, amplitude)

    def response(self, start=4.9e9, stop=5.6e9, points=1401):
        f = np.linspace(start, stop, points)
        found = peak(f, self.gain(f))
        if found.wider_than_sweep:
            raise ModelError("the model's response is wider than its sweep")
        if not self.admittance(found.fc_hz).real > 0:
            raise ModelError("the model's tank has net negative conductance at its centre")
        return found

    def swing(self, emf, f):
        """Peak differential tank swing for a tone of peak EMF at f, from A |Y(f, A)| = |Gm(f)| emf."""
        drive = abs(self.match.transconductance(f)) * emf
        top = min(block.amplitudes[-1] for block in self.blocks)

        def excess(amplitude):
            return amplitude * abs(self.admittance(f, amplitude)) - drive

        if excess(top) < 0:
            raise ModelError(f"the swing at {power_dbm(emf):.1f} dBm is beyond the blocks' tables ({top:.3g} V)")
        low, high = 0.0, top
        for _ in range(60):
            middle = (low + high) / 2
            if excess(middle) < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def tone_gain_db(self, power, f):
        emf = emf_peak(power)
        return 20 * math.log10(self.swing(emf, f) / emf)

    def p1db_dbm(self, f, low=-80.0, high=-20.0, step=0.25):
        """Input power at which the tone gain at f has fallen by 1 dB."""
        small = 20 * math.log10(abs(self.gain(f)))

        def drop(power):
            return small - self.tone_gain_db(power, f)

        if drop(low) > 0.05:
            raise ModelError(f"the tone gain at {low} dBm is already compressed")
        below = low
        while True:
            above = below + step
            if above > high:
                raise ModelError(f"compression stays under {COMPRESSION_DB} dB up to {high} dBm")
            if drop(above) >= COMPRESSION_DB:
                break
            below = above
        for _ in range(40):
            middle = (below + above) / 2
            if drop(middle) >= COMPRESSION_DB:
                above = middle
            else:
                below = middle
        return (below + above) / 2

    def noise_figure_db(self, f):
        """Each block's noise current against the source's, which reaches the tank through the match."""
        source = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHMS * np.abs(self.match.transconductance(f)) ** 2
        others = sum(block.noise for block in self.blocks)
        return 10 * np.log10(1 + others / source)
