"""Input 1 dB compression from a transient with stepped input power."""

import numpy as np


def tone(times, values, frequency, start, periods):
    """Amplitude of the fundamental over whole periods from start, by DFT on a uniform resample."""
    stop = start + periods / frequency
    if start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:.3e} to {stop:.3e} s is outside the run")
    samples = 64 * periods
    grid = start + np.arange(samples) / (64 * frequency)
    resampled = np.interp(grid, times, values)
    return 2 * abs(np.mean(resampled * np.exp(-2j * np.pi * frequency * grid)))


def gains_db(times, inputs, outputs, frequency, step_time, steps, periods):
    """Gain of each step, measured over its last whole periods."""
    gains = []
    for step in range(steps):
        start = (step + 1) * step_time - periods / frequency
        amplitude_in = tone(times, inputs, frequency, start, periods)
        amplitude_out = tone(times, outputs, frequency, start, periods)
        if amplitude_in <= 0:
            raise ValueError(f"step {step}: no input tone")
        gains.append(20 * np.log10(amplitude_out / amplitude_in))
    return np.array(gains)


def compression_point(powers_dbm, gains):
    """Input power at which the gain has fallen 1 dB below that of the smallest step.

    Returns (power, reached). Where the sweep ends before 1 dB of compression, the power is
    the largest swept, a lower bound, and reached is False.
    """
    powers_dbm, gains = np.asarray(powers_dbm, dtype=float), np.asarray(gains, dtype=float)
    if len(powers_dbm) != len(gains) or len(gains) < 2 or np.any(np.diff(powers_dbm) <= 0):
        raise ValueError("powers must rise, one gain for each")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1.0)
    if len(beyond) == 0:
        return float(powers_dbm[-1]), False
    upper = beyond[0]
    if upper == 0:
        raise ValueError("the first step is already compressed")
    share = (1.0 - drop[upper - 1]) / (drop[upper] - drop[upper - 1])
    return float(powers_dbm[upper - 1] + share * (powers_dbm[upper] - powers_dbm[upper - 1])), True
