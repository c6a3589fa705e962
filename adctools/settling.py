"""Settling error"""


def settling_error_pct(start, sampled, final, least_step=0.05):
    """Return the error of a sampled value as a share of its step, in percent.

    start is the value before the step, final the settled value and sampled
    the value at the judged instant. A step under least_step volts cannot
    be judged as a share and raises.
    """
    step = final - start
    if abs(step) < least_step:
        raise ValueError(f"step of {step * 1e3:.1f} mV is under {least_step * 1e3:.0f} mV")
    return abs(sampled - final) / abs(step) * 100


def worst(values):
    """Return the largest of a list of figures, refusing an empty list."""
    if not values:
        raise ValueError("nothing to judge")
    return max(values)
