# Switching pair averaged over the running LO, from a frozen steering sweep and the gate waveform
import numpy as np

from measure.waveform import MeasureError, phasor


def steering_table(vdg, share, gms, c2, split):
    """The sweep sorted by gate difference, checked: finite, vdg strictly rising, the ifp_i share
    of the DC current and of an RF current at cs (split) rising from near 0 to near 1, gms and
    c2 positive."""
    columns = [np.asarray(values, dtype=float) for values in (vdg, share, gms, c2, split)]
    if any(column.ndim != 1 or column.shape != columns[0].shape for column in columns) or columns[0].size < 5:
        raise MeasureError("the steering sweep needs four 1-D columns of equal length, at least 5 points")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("non-finite values in the steering sweep")

    order = np.argsort(columns[0])
    vdg, share, gms, c2, split = (column[order] for column in columns)
    if np.any(np.diff(vdg) <= 0):
        raise MeasureError("gate difference repeats in the steering sweep")
    if share[0] > 0.05 or share[-1] < 0.95:
        raise MeasureError(f"the sweep steers the ifp_i share only from {share[0]:.3f} to {share[-1]:.3f}")
    if split[0] > 0.05 or split[-1] < 0.95:
        raise MeasureError(f"the sweep steers the RF current only from {split[0]:.3f} to {split[-1]:.3f}")
    if np.any(gms <= 0) or np.any(c2 <= 0):
        raise MeasureError("gms and c2 must be positive over the sweep")
    return {"vdg": vdg, "share": share, "gms": gms, "c2": c2, "split": split}


def period_average(t, vdg, f_lo, t_start, t_stop, table):
    """Switching figures over whole LO periods of the running gate difference vdg(t).

    The frozen sweep maps each instant's gate difference to the switches' conductance g at cs,
    the capacitance c2 there, and the ifp_i part of a small current at cs (split), which follows
    the switches' gm ratio rather than their DC currents. The swing must stay inside the sweep.
    Returns gms, the period mean of g, c2 likewise, a1, the LO fundamental's amplitude of
    m = g (2 split - 1) / gms (4 / pi for hard switching), and mean_m2, the mean of m^2.
    """
    t = np.asarray(t, dtype=float)
    vdg = np.asarray(vdg, dtype=float)
    if t.ndim != 1 or t.shape != vdg.shape or not np.all(np.isfinite(vdg)):
        raise MeasureError("t and vdg must be finite 1-D arrays of equal length")
    for name in ("vdg", "gms", "c2", "split"):
        if name not in table:
            raise MeasureError(f"the steering table has no {name} column")

    g = np.interp(vdg, table["vdg"], table["gms"])
    steer = 2 * np.interp(vdg, table["vdg"], table["split"]) - 1

    # whole LO periods, uniform steps
    guard = 1e-7 * (t_stop - t_start)
    inside = (t >= t_start - guard) & (t < t_stop - guard)
    gms = float(np.mean(g[inside]))
    m = g * steer / gms
    a1 = abs(phasor(t, m, f_lo, t_start, t_stop))

    swing = vdg[inside]
    if swing.max() > table["vdg"][-1] or swing.min() < table["vdg"][0]:
        raise MeasureError(f"the gates swing {swing.min():.3f} to {swing.max():.3f} V, beyond the sweep "
                           f"({table['vdg'][0]:.3f} to {table['vdg'][-1]:.3f} V)")
    if steer[inside].min() > -0.8 or steer[inside].max() < 0.8:
        raise MeasureError(f"the LO steers 2 split - 1 only from {steer[inside].min():.3f} to {steer[inside].max():.3f}")
    return {
        "a1": a1,
        "mean_m2": float(np.mean(m[inside] ** 2)),
        "gms": gms,
        "c2": float(np.mean(np.interp(swing, table["vdg"], table["c2"]))),
    }


def probe_admittance(t, v, amplitude, f, t_start, t_stop, other=None):
    """Admittance at a node from a transient in which a current amplitude sin(2 pi f t) is driven
    into it and v is its voltage: Y = I / V at f over whole periods. other is a current that
    reaches the node by another branch (into the node, sampled like v), whose part at f adds to
    the probe's. With the LO running this is the node's period-averaged small-signal admittance,
    as a periodic AC analysis would give it."""
    t = np.asarray(t, dtype=float)
    if amplitude <= 0 or not np.isfinite(amplitude):
        raise MeasureError(f"the probe amplitude must be positive, got {amplitude!r}")
    current = phasor(t, amplitude * np.sin(2 * np.pi * f * t), f, t_start, t_stop)
    if other is not None:
        current += phasor(t, other, f, t_start, t_stop)
    voltage = phasor(t, v, f, t_start, t_stop)
    if voltage == 0:
        raise MeasureError("the probed node does not move at the probe frequency")
    return current / voltage
