import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bpsdm.cost import cost_per_period, count_devices, read_rusage, window_periods
from bpsdm.gain import decisions, gain_error_db, tone_amplitude
from bpsdm.peaks import peak_to_peak
from bpsdm.power import average_power, check_whole_periods, mean_over
from bpsdm.records import RecordError, read_info, read_vectors, require, run_folder, sample_at, sample_instants, whole_number

INFO_NAMES = ["fs", "t_done", "t_done_seen", "t_first", "f_tone", "amplitude", "skip", "kept", "vdd", "vddd",
              "t_power_start", "t_power_stop", "t_cost_from", "t_cost_to", "t_cost_start", "t_cost_stop"]
ANALOG_GROUPS = ["res1", "res2", "input", "dac", "comparator", "bias"]


def check_timing(info, skip, kept):
    period = 1 / info["fs"]

    # the warm start must end on the clock edge that the deck's record timing assumes
    late = info["t_done_seen"] - info["t_done"]
    if not 0 <= late < period / 2:
        raise RecordError(f"done rose at {info['t_done_seen']:g} s, expected just after {info['t_done']:g} s")

    start, stop = info["t_power_start"], info["t_power_stop"]
    check_whole_periods(start, stop, info["fs"])
    if round((stop - start) / period) != kept:
        raise RecordError(f"power window holds {(stop - start) / period:.0f} periods, {kept} samples are kept")
    lead = info["t_first"] + skip * period - start
    if not 0 <= lead < period:
        raise RecordError(f"first kept sample at {info['t_first'] + skip * period:g} s lies outside the window's first period")


def gain_figures(folder, info, skip, kept):
    time, (level,) = read_vectors(folder / "bits.txt", 1)
    v = decisions(sample_at(time, level, sample_instants(time, info["t_first"], info["fs"])), info["vddd"] / 2)
    if len(v) < skip + kept:
        raise RecordError(f"bits.txt holds {len(v)} samples, {skip} dropped and {kept} kept are needed")
    gain_db = gain_error_db(tone_amplitude(v[skip:skip + kept], info["f_tone"], info["fs"]), info["amplitude"])

    # the limit on gain_error_db is a lone max, so it is printed as a magnitude
    return {"gain_error_db": (abs(gain_db), 4), "gain_signed_db": (gain_db, 4)}


def power_figures(folder, info):
    start, stop = info["t_power_start"], info["t_power_stop"]
    time, (analog, digital, *groups) = read_vectors(folder / "supply.txt", 2 + len(ANALOG_GROUPS))
    power_analog = average_power(time, analog, info["vdd"], start, stop)
    power_digital = average_power(time, digital, info["vddd"], start, stop)
    figures = {
        "power_mw": (1e3 * (power_analog + power_digital), 4),
        "power_analog_mw": (1e3 * power_analog, 4),
        "power_digital_mw": (1e3 * power_digital, 4),
        "current_digital_ma": (1e3 * power_digital / info["vddd"], 4),
    }

    # ammeters read positive into their block groups
    for name, current in zip(ANALOG_GROUPS, groups):
        mean = mean_over(time, current, start, stop)
        figures[f"current_{name}_ma"] = (1e3 * mean, 4)
        figures[f"power_{name}_mw"] = (1e3 * mean * info["vdd"], 4)
    return figures


def dump_figures(folder, info):
    time, (dump,) = read_vectors(folder / "dump.txt", 1)
    swing = peak_to_peak(time, dump, info["t_power_start"], info["t_power_stop"])
    return {"dump_swing_mv": (1e3 * swing, 2)}


def cost_figures(folder, info):
    periods = window_periods(info["t_cost_from"], info["t_cost_to"], info["fs"], info["t_cost_start"], info["t_cost_stop"])
    cost = cost_per_period(read_rusage(folder / "rusage_start.txt"), read_rusage(folder / "rusage_stop.txt"), periods,
                           count_devices(folder / "inventory.txt"))
    return {
        "newton_per_period": (cost["newton_per_period"], 1),
        "accepted_per_period": (cost["accepted_per_period"], 1),
        "rejected_per_period": (cost["rejected_per_period"], 1),
        "devices": (cost["devices"], 0),
        "evaluations_per_period": (cost["evaluations_per_period"], 0),
    }



def main():
    folder = run_folder()
    info = read_info(folder / "info.txt")
    require(info, INFO_NAMES, folder / "info.txt")
    skip = whole_number(info["skip"], "skip")
    kept = whole_number(info["kept"], "kept")
    check_timing(info, skip, kept)

    # every figure is computed before any is printed, so a failed run prints none
    figures = {}
    for part in (gain_figures(folder, info, skip, kept), power_figures(folder, info), dump_figures(folder, info),
                 cost_figures(folder, info)):
        figures.update(part)
    for name, (value, digits) in figures.items():
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"modulator_post: {error}")
