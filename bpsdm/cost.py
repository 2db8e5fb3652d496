from bpsdm.records import RecordError, read_rows, to_number

RUSAGE_NAMES = {
    "Transient iterations": "newton",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
}
PSP_TYPES = ("PSP103VA", "PSPNQS103VA")

# a stop lands on the first time point past its time, which the maximum step of 0.5 ns bounds
STOP_TOLERANCE = 0.05


def read_rusage(path):
    counts = {}
    for number, fields in read_rows(path):
        line = " ".join(fields)
        if " = " not in line:
            continue
        name, text = (part.strip() for part in line.split(" = ", 1))
        if name in RUSAGE_NAMES:
            key = RUSAGE_NAMES[name]
            if key in counts:
                raise RecordError(f"{path}:{number}: {name} is given twice")
            counts[key] = to_number(text, f"{path}:{number}")
    missing = [name for name, key in RUSAGE_NAMES.items() if key not in counts]
    if missing:
        raise RecordError(f"{path}: no '{missing[0]} = N' line, not an ngspice rusage listing")
    return counts


def count_devices(path):
    # ngspice 'inventory' prints one 'type: count' line for each device type of the simulated circuit
    rows = read_rows(path)
    if " ".join(rows[0][1]) != "Circuit Inventory":
        raise RecordError(f"{path}: no 'Circuit Inventory' heading, not an ngspice inventory")
    counts = {}
    for number, fields in rows[1:]:
        if len(fields) != 2 or not fields[0].endswith(":"):
            raise RecordError(f"{path}:{number}: expected 'type: count', found '{' '.join(fields)}'")
        counts[fields[0][:-1]] = to_number(fields[1], f"{path}:{number}")

    devices = sum(counts.get(name, 0) for name in PSP_TYPES)
    if devices == 0:
        raise RecordError(f"{path}: no PSP devices among {', '.join(counts) or 'no types'}")
    return int(devices)


def window_periods(start, stop, fs, stopped_start, stopped_stop):
    periods = (stop - start) * fs
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise RecordError(f"cost window {start:g} to {stop:g} s holds {periods:.4f} clock periods, not a whole number")
    for name, nominal, stopped in (("start", start, stopped_start), ("stop", stop, stopped_stop)):
        late = (stopped - nominal) * fs
        if not 0 <= late <= STOP_TOLERANCE:
            raise RecordError(f"rusage {name} taken at {stopped:g} s, {late:.3f} periods from {nominal:g} s")
    return int(round(periods))


def cost_per_period(first, last, periods, devices):
    steps = {}
    for key in RUSAGE_NAMES.values():
        step = last[key] - first[key]
        if step < 0:
            raise RecordError(f"{key} count falls from {first[key]:g} to {last[key]:g}; the rusage files are swapped")
        steps[key] = step / periods
    if steps["newton"] == 0:
        raise RecordError("no Newton iterations inside the cost window")

    return {
        "newton_per_period": steps["newton"],
        "accepted_per_period": steps["accepted"],
        "rejected_per_period": steps["rejected"],
        "devices": devices,
        "evaluations_per_period": steps["newton"] * devices,
    }
