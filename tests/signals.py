import math

import numpy as np


def step_response(time, step, baseline, delta, damping, frequency=20e3):
    """Second-order step of a loop current: baseline before the step, baseline + delta once settled."""
    omega = 2 * math.pi * frequency
    ringing = omega * math.sqrt(1 - damping**2)
    after = np.clip(time - step, 0, None)
    shape = 1 - np.exp(-damping * omega * after) * (
        np.cos(ringing * after) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * after))
    return baseline + delta * np.where(time >= step, shape, 0.0)
