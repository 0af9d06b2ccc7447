"""THD by a coherent FFT, input noise by integration, and the dynamic range from both."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)
THD_LIMIT_DB = -40.0   # 1 % THD
PERIOD_TOLERANCE = 1e-4   # of one period, for a record to count as coherent
STEP_TOLERANCE = 1e-3   # of one time step
NOISE_AGREEMENT = 0.02   # own integral against ngspice's total
BOLTZMANN = 1.380649e-23
NAME_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpectrumError(ValueError):
    pass


# READING THE DECK'S FILES

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file; the deck did not write it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpectrumError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SpectrumError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpectrumError(f"{path}, line {number}: {len(fields)} fields under {len(header)} column names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpectrumError(f"{path}, line {number}: not a finite number: {line.strip()}")
        rows.append(values)
    table = np.array(rows)
    return [table[:, header.index(name)] for name in names]


def read_values(path, names=()):
    """name = value lines of a file that the deck printed, with the names that must be there."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file; the deck did not write it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = NAME_VALUE.match(line)
        if not match:
            raise SpectrumError(f"{path}, line {number}: not a name = value line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}, line {number}: not a finite number: {line.strip()}")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SpectrumError(f"{path}: no value for {', '.join(missing)}")
    return values


# THD

def coherent_thd_db(time, signal, frequency, harmonics=HARMONICS):
    """THD in dB of a record on a fixed step that spans a whole number of periods, by an FFT with no window.

    The record runs from its first sample to its last, which repeats the first one's phase and is dropped.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 3:
        raise SpectrumError("the record needs at least three samples of time and signal")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise SpectrumError(f"the time step is not fixed: it runs from {steps.min():.6g} s to {steps.max():.6g} s")
    periods = frequency * (time[-1] - time[0])
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise SpectrumError(f"the record holds {periods:.6f} periods, not a whole number: it is not coherent")
    samples = len(time) - 1
    if max(harmonics) * whole >= samples / 2:
        raise SpectrumError(f"{samples} samples over {whole} periods do not reach harmonic {max(harmonics)}")
    spectrum = np.abs(np.fft.rfft(signal[:-1]))
    fundamental = spectrum[whole]
    if fundamental == 0:
        raise SpectrumError("the record has no fundamental")
    distortion = math.sqrt(sum(spectrum[h * whole] ** 2 for h in harmonics))
    if distortion == 0:
        raise SpectrumError("the record has no harmonic content at all, which no simulation gives")
    return 20 * math.log10(distortion / fundamental)


def record_thd_db(record, meta, column):
    """THD of a wrdata record, at the stimulus frequency that the deck printed beside it."""
    time, signal = read_columns(record, ["time", column])
    frequency = read_values(meta, ["f_sig_hz"])["f_sig_hz"]
    return coherent_thd_db(time, signal, frequency)


def level_at_thd(points, limit_db=THD_LIMIT_DB):
    """The amplitude at which THD first rises through the limit, interpolated in dB of amplitude.

    points are (amplitude, THD in dB) pairs in any order.
    """
    points = sorted((float(amplitude), float(thd)) for amplitude, thd in points)
    if len(points) < 2:
        raise SpectrumError("the search needs at least two amplitudes")
    if points[0][0] <= 0:
        raise SpectrumError(f"amplitude {points[0][0]:g} is not positive")
    if points[0][1] >= limit_db:
        raise SpectrumError(f"THD is {points[0][1]:.2f} dB already at the smallest amplitude {points[0][0]:g}, "
                            f"so the search does not bracket {limit_db:g} dB")
    for (low, thd_low), (high, thd_high) in zip(points, points[1:]):
        if thd_high >= limit_db:
            fraction = (limit_db - thd_low) / (thd_high - thd_low)
            return 10 ** (math.log10(low) + fraction * (math.log10(high) - math.log10(low)))
    raise SpectrumError(f"THD stays below {limit_db:g} dB up to the largest amplitude {points[-1][0]:g} "
                        f"({points[-1][1]:.2f} dB there)")


# NOISE

def integrate_density(frequency, density, low=None, high=None):
    """rms of a noise density (per root hertz) over a band, each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power):
        raise SpectrumError("the noise spectrum needs at least two points of frequency and density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpectrumError("the noise frequencies must be positive and rising")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise SpectrumError(f"the band {low:g} to {high:g} Hz is not inside the sweep "
                            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(power <= 0):
        raise SpectrumError("the noise spectrum holds a density that is not positive")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency, frequency[1:], power, power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        at_start = p1 * (start / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += at_start * start * math.log(stop / start)
        else:
            total += at_start * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return math.sqrt(total)


def resistor_noise_density(ohms, kelvin):
    """Thermal noise current density of a resistor, A per root hertz."""
    return math.sqrt(4 * BOLTZMANN * kelvin / ohms)


# Device groups by the leading letters of the instance name in the block and its cells.
STEM_GROUPS = {
    "pair": ["ma", "mb", "mdl", "mdr"],
    "degeneration": ["rd"],
    "tail": ["mta", "mtb", "mtdl", "mtdr"],
    "load": ["mld", "mldc", "mcp", "mcpc"],
    "mirror": ["mnd", "mndc", "mnc", "mncc"],
    "follower": ["min", "minc", "mib", "mibc", "mfd", "mfdc", "mpd", "mpdc", "mpo", "mpoc", "msn", "msnc",
                 "map", "mat", "matc", "mal", "mcc", "mcf", "rz", "mcl", "mclp", "mclq", "mcln", "mclo",
                 "mgb", "mgr", "mgf"],
    "cell_bias": ["mnb", "mnp", "mnpc", "mpb", "mnvp", "mpvp", "mpvn", "mnvn"],
    "switch": ["msw", "msd", "mivn", "mivp", "mnrp", "mnrn", "mzin", "mzip", "mpkn", "mpkp", "mlin", "mlip", "mls",
               "rc"],
    "bias_core": ["mr", "mq", "mqb", "mrb", "msp", "mss", "msi", "msc", "mo", "rref"],
    "references": ["rdv", "mccm", "mcrf"],
    "bench": ["nzrep"],
}
STEM = re.compile(r"x([a-z]+)")


def device_totals(values, prefix="onoise_total"):
    """Each device's total from ngspice's noise totals, without the parts that it is the sum of.

    A part is named after its device with one more field (m.x1.mnfet.id, r.x1.rend1_thermal).
    """
    entries = {name[len(prefix):].lstrip("._"): value for name, value in values.items()
               if name.startswith(prefix) and name != prefix}

    def is_part(name):
        return any(sep in name and name.rsplit(sep, 1)[0] in entries for sep in "._")

    devices = {name: value for name, value in entries.items() if not is_part(name)}
    if not devices:
        raise SpectrumError(f"no device totals under {prefix}")
    total = values.get(prefix)
    if total is None:
        raise SpectrumError(f"no {prefix}")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise SpectrumError(f"the device totals add up to {summed:.4g}, not to {prefix} {total:.4g}")
    return devices


def device_group(device):
    """Group of a device from its flattened name, or from the name of an added body noise source."""
    if device.startswith("rnz_"):
        instance = "x" + device.rsplit("_x", 1)[-1]
    else:
        fields = device.split(".")
        inner = [f for f in fields[1:] if f not in ("xdut", "xcf1", "xcf2")]
        if not inner:
            raise SpectrumError(f"noise source {device} has no instance name")
        instance = inner[0]
    match = STEM.match(instance)
    stem = match.group(1) if match else ""
    for group, stems in STEM_GROUPS.items():
        if stem in stems:
            return group
    raise SpectrumError(f"noise source {device} belongs to no device group")


def group_shares(devices):
    """Share in % of the output noise power of each device group, from per-device rms totals."""
    power = {group: 0.0 for group in STEM_GROUPS}
    for device, rms in devices.items():
        power[device_group(device)] += rms ** 2
    total = sum(power.values())
    if total <= 0:
        raise SpectrumError("the device groups hold no noise")
    return {group: 100 * value / total for group, value in power.items()}


def dynamic_range_db(level_peak, noise_rms):
    """20 log10 of the rms signal at the 1 % level over the rms input noise."""
    if level_peak <= 0 or noise_rms <= 0:
        raise SpectrumError("the level and the noise must both be positive")
    return 20 * math.log10(level_peak / math.sqrt(2) / noise_rms)


# POST SCRIPTS
# signoff runs each after its deck, in the project's root, with the run folder in SIGNOFF_DIR.

def post_thd(folder):
    return {name: record_thd_db(folder / f"{tag}.txt", folder / f"{tag}.meta", "lp_a")
            for name, tag in (("lp_thd_db", "thd_1mhz"), ("lp_thd_low_db", "thd_low"))}


def post_noise(folder):
    frequency, density = read_columns(folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    own = integrate_density(frequency, density)
    totals = read_values(folder / "noise_totals.txt", ["inoise_total", "onoise_total"])
    if abs(own / totals["inoise_total"] - 1) > NOISE_AGREEMENT:
        raise SpectrumError(f"the integral {own * 1e9:.3f} nA rms and ngspice's total "
                            f"{totals['inoise_total'] * 1e9:.3f} nA rms differ by more than {NOISE_AGREEMENT:.0%}")
    figures = {"in_rms_na": own * 1e9, "in_rms_ngspice_na": totals["inoise_total"] * 1e9}
    shares = group_shares(device_totals(totals))
    figures.update({f"share_{name}_pct": share for name, share in shares.items()})
    return figures


def post_dr(folder):
    points = []
    for record in sorted(folder.glob("dr_*.txt")):
        meta = record.with_suffix(".meta")
        amplitude = read_values(meta, ["amplitude_a"])["amplitude_a"]
        points.append((amplitude, record_thd_db(record, meta, "lp_a")))
    if not points:
        raise SpectrumError(f"{folder}: no amplitude records dr_*.txt")
    level = level_at_thd(points)
    noise = post_noise(folder)["in_rms_na"] * 1e-9
    return {"level_1pct_ua": level * 1e6, "records": len(points), "noise_rms_na": noise * 1e9,
            "dr_db": dynamic_range_db(level, noise)}


POSTS = {"thd": post_thd, "noise": post_noise, "dr": post_dr}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in POSTS:
        print(f"usage: python -m ophel_sizer.spectrum {{{','.join(POSTS)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = POSTS[argv[0]](Path(folder))
    except SpectrumError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
