import numpy as np

CLOCK_PERIOD = 62.5e-9
EDGE = 2e-9
CLOCK_TO_Q = 1.5e-9


def step_wave(levels, times, high):
    points_t = [0.0]
    points_v = [levels[0] * high]
    for level, moment in zip(levels[1:], times[1:]):
        points_t += [moment, moment + EDGE]
        points_v += [points_v[-1], level * high]
    return np.array(points_t), np.array(points_v)


def frame_waveform(sdo_bits, done_bits, vdd=1.8, seed=1):
    """Analog clk, sdo and done around per-cycle bits, on a non-uniform time grid."""
    cycles = len(sdo_bits)
    rising = np.arange(cycles + 1) * CLOCK_PERIOD
    clock_levels = np.tile([1, 0], cycles + 1)
    clock_times = np.ravel(np.column_stack([rising, rising + CLOCK_PERIOD / 2]))
    clk = step_wave(list(clock_levels), list(clock_times), vdd)

    changes = list(rising[:cycles] + CLOCK_TO_Q)
    sdo = step_wave([0] + list(sdo_bits), [0.0] + changes, vdd)
    done = step_wave([0] + list(done_bits), [0.0] + changes, vdd)

    rng = np.random.default_rng(seed)
    end = rising[-1] + CLOCK_PERIOD / 4
    grid = np.concatenate([clk[0], sdo[0], done[0], rng.uniform(0, end, 12 * cycles)])
    time = np.unique(grid[grid <= end])
    return (time, np.interp(time, *clk), np.interp(time, *sdo), np.interp(time, *done))


def framed(bits, lead=4, tail=4):
    """Per-cycle sdo and done for one frame with idle cycles around it."""
    sdo = [0] * lead + list(bits) + [0] * tail
    done = [0] * lead + [1] * len(bits) + [0] * tail
    return sdo, done


def lowpass_notch(freq, fp, q, fz, k):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wp, wz = 2 * np.pi * fp, 2 * np.pi * fz
    return k * (s * s + wz * wz) / (s * s + s * wp / q + wp * wp)


def lowpass(freq, fp, q):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wp = 2 * np.pi * fp
    return wp * wp / (s * s + s * wp / q + wp * wp)


def ring_waveform(edges_at, stop, vdd=1.8, ring_edge=3e-9):
    """Analog clk and a square osc whose rising edges fall at the times given, each high half a
    period, on a 1 ns grid."""
    time = np.arange(0.0, stop, 1e-9)
    phase = (time % CLOCK_PERIOD) / CLOCK_PERIOD
    clk = vdd * np.clip(np.minimum(phase * CLOCK_PERIOD, (0.5 - phase) * CLOCK_PERIOD + EDGE) / EDGE, 0, 1)
    osc = np.zeros_like(time)
    edges_at = np.asarray(edges_at)
    for begin, end in zip(edges_at, np.append(edges_at[1:], stop)):
        fall = begin + (end - begin) / 2
        osc = np.maximum(osc, np.clip(np.minimum(time - begin, fall - time) / ring_edge, 0, 1))
    return time, clk, vdd * osc
