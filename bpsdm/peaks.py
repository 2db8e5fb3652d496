import numpy as np

from bpsdm.records import RecordError


def peak_to_peak(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return window.max() - window.min()
