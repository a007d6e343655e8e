"""Waveform arithmetic on the simulator's own time points: threshold crossings and integrals."""


class WaveError(Exception):
    pass


def crossing(t, v, level, rising, after=0.0):
    """Time of the first crossing of `level` in the given direction at or after `after`
    (linear interpolation between time points)."""
    for k in range(1, len(t)):
        if t[k] < after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")


def at(t, y, x):
    """y at time x, linear interpolation."""
    if x <= t[0]:
        return y[0]
    for k in range(1, len(t)):
        if t[k] >= x:
            return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
    return y[-1]


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1]; the ends are interpolated."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveError(f"integral window [{t0:.4g}, {t1:.4g}] outside the run [{t[0]:.4g}, {t[-1]:.4g}]")
    pts = [(t0, at(t, y, t0))] + [(tk, yk) for tk, yk in zip(t, y) if t0 < tk < t1] + [(t1, at(t, y, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def closest(t, y, target, t0, t1):
    """Smallest |y - target| over [t0, t1] (the ends interpolated)."""
    pts = [at(t, y, t0), at(t, y, t1)] + [yk for tk, yk in zip(t, y) if t0 < tk < t1]
    return min(abs(v - target) for v in pts)
