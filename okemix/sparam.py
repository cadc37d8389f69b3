"""Reflection at the RF port, through scikit-rf."""

import numpy as np
import skrf

from okemix.spectrum import MeasureError


def s11(freq, z_in, z0=50.0):
    """Complex S11 of a one-port with input impedance z_in."""
    if not np.isfinite(z_in) or abs(z_in) == 0:
        raise MeasureError(f"input impedance {z_in} is not usable")
    frequency = skrf.Frequency.from_f([freq], unit="hz")
    port = skrf.Network(frequency=frequency, z=np.array([[[z_in]]]), z0=z0)
    return complex(port.s[0, 0, 0])


def s11_db(freq, z_in, z0=50.0):
    return float(20 * np.log10(abs(s11(freq, z_in, z0))))
