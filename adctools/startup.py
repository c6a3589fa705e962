"""Start-up time"""

AMPLIFY_HALF_PHASES = range(7, 24, 2)
HALF_PHASES = 24


def amplify_ends(first_frame, frames, half, before=3e-9):
    """Return the instants just before the end of every amplify phase."""
    instants = []
    for frame in range(frames):
        start = first_frame + frame * HALF_PHASES * half
        instants += [start + (phase + 1) * half - before for phase in AMPLIFY_HALF_PHASES]
    return instants


def settle_time(instants, deviations, window):
    """Return the first instant after which every deviation stays within the window.

    The supply ramp starts at time zero. A run whose last sample is still
    outside the window has not settled and raises.
    """
    if len(instants) != len(deviations) or not instants:
        raise ValueError("need one deviation for every instant")
    if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise ValueError("instants are not in order")
    settled = None
    for instant, deviation in zip(reversed(instants), reversed(deviations)):
        if abs(deviation) > window:
            break
        settled = instant
    if settled is None:
        raise ValueError(f"last deviation of {deviations[-1] * 1e3:.1f} mV is outside the window")
    return settled
