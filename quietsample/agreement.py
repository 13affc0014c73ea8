"""Model against transistors on the phase-step response"""

import numpy as np

SMALLEST_INITIAL_ERROR = 1e-3


def _trajectory(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError(f"{name}: times and errors must be equal one-dimensional arrays")
    if len(times) < 2:
        raise ValueError(f"{name}: needs at least two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times must increase")
    return times - times[0], errors


def step_error_pct(transistor_times, transistor_errors, model_times, model_errors, scale=None):
    """Largest trajectory difference as a percentage of the step, or else of the initial error.

    Both trajectories are phase errors from their own equilibrium at the sampling
    instants, in one unit, and scale is in that unit. The model run starts from
    the state measured at the transistors' first sample, so both time axes are
    taken from their first sample. The model is interpolated onto the transistor
    samples and must cover them.
    """
    t_transistor, e_transistor = _trajectory(transistor_times, transistor_errors, "transistors")
    t_model, e_model = _trajectory(model_times, model_errors, "model")
    initial = e_transistor[0] if scale is None else scale
    if not np.isfinite(initial) or abs(initial) < SMALLEST_INITIAL_ERROR:
        raise ValueError(f"step {initial!r} too small to scale by")
    span = t_model[-1] * (1 + 1e-9)
    if t_transistor[-1] > span:
        raise ValueError("model trajectory ends before the transistor trajectory")

    # compare on the transistor samples
    model = np.interp(t_transistor, t_model, e_model)
    return float(np.max(np.abs(model - e_transistor)) / abs(initial) * 100)
