import numpy as np

VDD = 0.7
PS = 1e-12


def clock(t, rises, width, edge=2 * PS):
    """Crosses VDD/2 upward at each rise and downward width later."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge, 0.0), (rise + edge, VDD), (rise + width - edge, VDD), (rise + width + edge, 0.0)]
    times, values = zip(*corners)
    return np.interp(t, times, values)
