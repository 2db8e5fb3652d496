import numpy as np

from bpsdm.records import RecordError


def worst_peak_ratio(peaks, full_scales):
    ratios = []
    for name, peak in peaks.items():
        scale = full_scales.get(name)
        if scale is None or scale <= 0:
            raise RecordError(f"no positive j_{name} for peak {name}")
        ratios.append(abs(peak) / scale)
    return max(ratios)


def peak_to_peak(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return window.max() - window.min()
