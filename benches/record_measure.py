# ==============================================================================
# record_measure.py   bit errors, false wakes and search trials from wake
# ==============================================================================

import numpy as np


def check_edges(edges):
    """Wake edges as (time_us, level) rows, in time order, levels 0 or 1."""
    edges = np.asarray(edges, dtype=float).reshape(-1, 2)
    if np.any(np.diff(edges[:, 0]) < 0):
        raise ValueError("wake edges out of time order")
    if not np.all(np.isin(edges[:, 1], [0, 1])):
        raise ValueError("wake edge with a level other than 0 or 1")
    return edges


def level_at(edges, time_us):
    """wake at each time, low before its first edge."""
    edges = check_edges(edges)
    time_us = np.asarray(time_us, dtype=float)
    if edges.shape[0] == 0:
        return np.zeros(time_us.shape, dtype=int)
    index = np.searchsorted(edges[:, 0], time_us, side="right") - 1
    return np.where(index >= 0, edges[np.maximum(index, 0), 1], 0).astype(int)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def bit_errors(edges, bits, start_us, bit_us, sample_us):
    """Bits whose wake sample, sample_us into the bit, is wrong."""
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0:
        raise ValueError("record holds no bits")
    samples = start_us + bit_us * np.arange(bits.size) + sample_us
    return int(np.count_nonzero(level_at(edges, samples) != bits))


def mcu_errors(edges, bits, start_us, bit_us, after_rise_us):
    """Bits read wrong by an MCU that samples after_rise_us past wake's first rise.

    The MCU then samples once a bit. Bits before the bit of that first rise
    count as errors where they are 1, and every 1 is an error if wake never
    rises.
    """
    edges = check_edges(edges)
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0:
        raise ValueError("record holds no bits")
    rises = edges[(edges[:, 1] == 1) & (edges[:, 0] >= start_us), 0]
    if rises.size == 0:
        return int(np.count_nonzero(bits == 1))
    anchor = int(np.floor((rises[0] - start_us) / bit_us))
    if anchor >= bits.size:
        return int(np.count_nonzero(bits == 1))
    samples = rises[0] + after_rise_us + bit_us * np.arange(bits.size - anchor)
    wrong = np.count_nonzero(level_at(edges, samples) != bits[anchor:])
    return int(wrong + np.count_nonzero(bits[:anchor] == 1))


def false_wakes(edges, bits, start_us, bit_us):
    """Rises of wake inside 0 bits, and one more if wake enters the record high.

    The second kind counts a wake that is already stuck high, which has no
    edge of its own in the record.
    """
    edges = check_edges(edges)
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0:
        raise ValueError("record holds no bits")
    rises = edges[edges[:, 1] == 1, 0]
    index = np.floor((rises - start_us) / bit_us).astype(int)
    inside = (index >= 0) & (index < bits.size)
    stuck = int(bits[0] == 0 and level_at(edges, [start_us])[0] == 1)
    return int(np.count_nonzero(bits[index[inside]] == 0)) + stuck


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def staircase_code(edges, preset_us, step_us, codes=32):
    """Lowest code at which wake falls and stays low, None if none does.

    Code 0 is preset from 0 to preset_us, then code k holds from
    preset_us + k step_us for one step. wake must be high at the end of the
    preset, otherwise the staircase cannot tell a quiet code.
    """
    edges = check_edges(edges)
    stop = preset_us + codes * step_us
    if level_at(edges, [preset_us])[0] != 1:
        raise ValueError("wake is not high at the end of the code 0 preset")
    if level_at(edges, [stop])[0] == 1:
        return None
    falls = edges[(edges[:, 1] == 0) & (edges[:, 0] <= stop), 0]
    last = falls[-1]
    if last < preset_us:
        raise ValueError("wake fell during the preset and stayed low")
    return int(min(codes - 1, np.floor((last - preset_us) / step_us)))


def trial_quiet(edges, trial_start_us, clock_us):
    """Whether a search trial calls its code quiet.

    A trial holds code 0 for one clock, the code less three for one, then
    the code, blanked for one clock and listened to for four. It is quiet
    when wake is low at the end of the blanking clock and has no edge while
    listening. wake must be high at the end of the code 0 clock.
    """
    edges = check_edges(edges)
    preset_end = trial_start_us + clock_us
    listen_start = trial_start_us + 3 * clock_us
    listen_stop = listen_start + 4 * clock_us
    if level_at(edges, [preset_end])[0] != 1:
        raise ValueError(f"wake low at the end of the preset at {preset_end} us")
    low = level_at(edges, [listen_start])[0] == 0
    moved = np.any((edges[:, 0] > listen_start) & (edges[:, 0] <= listen_stop))
    return bool(low and not moved)
