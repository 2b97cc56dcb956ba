"""Ring phase noise and jitter generation."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .eye import crossings, waveform

ROOT = Path(__file__).resolve().parents[2]
NOISE_FILE = ROOT / "model" / "vco_noise.txt"
NOISE_COLUMNS = ["corner", "stage_noise_a2_per_hz", "vco_noise_s", "period_jitter_s", "fit_r2", "band", "vctrl_v",
                 "ring_hz", "ngspice_cpu_s"]
# A diffusion fit below this r2 is not a random walk
FIT_R2_MIN = 0.9


@dataclass(frozen=True)
class Diffusion:
    period: float
    constant: float
    period_jitter: float
    r2: float
    periods: int


@dataclass(frozen=True)
class NoiseRecord:
    corner: str
    stage_noise: float
    constant: float
    period_jitter: float
    r2: float
    band: int
    vctrl: float
    ring: float
    cpu: float


def finite_positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{what} must be finite and positive")
    return values


def current_density(frequency, voltage_density, impedance_frequency, impedance):
    """Output noise current (A/sqrt(Hz)) from the output noise voltage and the output impedance. The
    impedance is interpolated onto the noise run's frequencies, because ngspice's ac sweep drifts from the
    noise sweep's points by up to 0.1 %."""
    frequency = finite_positive(frequency, "noise frequencies")
    voltage_density = finite_positive(voltage_density, "output noise")
    impedance_frequency = finite_positive(impedance_frequency, "impedance frequencies")
    impedance = finite_positive(impedance, "output impedance")
    if len(frequency) != len(voltage_density) or len(impedance) != len(impedance_frequency):
        raise ValueError("a frequency list and its values differ in length")
    if np.any(np.diff(impedance_frequency) <= 0):
        raise ValueError("the impedance frequencies must rise")
    if frequency[0] < impedance_frequency[0] * (1 - 1e-3) or frequency[-1] > impedance_frequency[-1] * (1 + 1e-3):
        raise ValueError("the impedance run does not span the noise run's frequencies")
    at = np.exp(np.interp(np.log(frequency), np.log(impedance_frequency), np.log(impedance)))
    return voltage_density / at


def value_at(frequency, values, at):
    """Value at a frequency, interpolated on logarithmic axes inside the swept range."""
    frequency = finite_positive(frequency, "frequencies")
    values = finite_positive(values, "values")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


def held_sigma(density, hold):
    """rms of piecewise-constant random values held `hold` seconds whose one-sided density at low
    frequency is `density` (A^2/Hz): the held sequence's density is 2 sigma^2 hold."""
    if not (density > 0 and hold > 0 and math.isfinite(density) and math.isfinite(hold)):
        raise ValueError("a noise density and a hold time must be positive")
    return math.sqrt(density / (2 * hold))


def held_values(time, value, hold):
    """Count and rms of the values of a held random source, one taken in the middle of each hold."""
    time, value = waveform(time, value, "noise source")
    middles = np.arange(0.5 * hold, time[-1], hold)
    if len(middles) < 2:
        raise ValueError("the source's record is shorter than two holds")
    picked = value[np.clip(np.searchsorted(time, middles), 0, len(time) - 1)]
    changes = 1 + int(np.count_nonzero(np.diff(picked)))
    return changes, float(np.sqrt(np.mean(picked ** 2)))


def rising_edges(time, value, after=0.0, level=0.0):
    """Rising crossings of a waveform after a time."""
    time, value = waveform(time, value, "ring")
    edges = crossings(time, value, level, "rising")
    return edges[edges >= after]


def accumulated_variance(edges, most):
    """Variance of the sum of n consecutive periods about n mean periods, for n = 1 .. most, over every start."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    if most < 2 or len(edges) < 10 * most:
        raise ValueError(f"{len(edges)} edges cannot give the jitter over {most} periods (ten times as many needed)")
    counts = np.arange(1, most + 1)
    variance = np.array([np.var(edges[n:] - edges[:-n]) for n in counts])
    return counts, variance


def diffusion(edges, most):
    """Diffusion constant (s^2 of jitter a second) from a line through the origin of the accumulated variance
    against the number of periods."""
    counts, variance = accumulated_variance(edges, most)
    period = float((edges[-1] - edges[0]) / (len(edges) - 1))
    slope = float(np.sum(counts * variance) / np.sum(counts * counts))
    residual = variance - slope * counts
    total = np.sum((variance - np.mean(variance)) ** 2)
    r2 = float(1 - np.sum(residual ** 2) / total) if total > 0 else 0.0
    slope = max(slope, 0.0)
    return Diffusion(period, slope / period, math.sqrt(slope), r2, most)


def time_error(edges, period):
    """Time error of each edge against an ideal clock of the given period, its mean removed."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 16 or not np.all(np.isfinite(edges)):
        raise ValueError("at least 16 finite edge times are needed")
    if not period > 0:
        raise ValueError("the period must be positive")
    index = np.arange(len(edges))
    if np.any(np.abs(np.diff(edges) - period) > 0.5 * period):
        raise ValueError("an edge is missing or extra: the edges are not one a period")
    error = edges - edges[0] - index * period
    return error - np.mean(error)


def band_rms(error, rate, low, high):
    """rms of a sampled time error between two frequencies, from its Hann-windowed periodogram."""
    error = np.asarray(error, dtype=float)
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty or reversed")
    if high > rate / 2:
        raise ValueError(f"the band's top {high:g} Hz lies above the Nyquist frequency {rate / 2:g} Hz")
    length = len(error)
    if length < 16 or not np.all(np.isfinite(error)):
        raise ValueError("at least 16 finite samples are needed")
    resolution = rate / length
    if low < 4 * resolution:
        raise ValueError(f"{length / rate * 1e6:.1f} us of record resolve {resolution:.4g} Hz, too coarse for {low:g} Hz")
    window = np.hanning(length)
    spectrum = np.fft.rfft((error - np.mean(error)) * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(length, 1 / rate)
    inside = (frequency >= low) & (frequency <= high)
    return float(math.sqrt(np.sum(density[inside]) * resolution))


def read_edges(path):
    """Clock edge times, one a line after a header line `edge_s`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no clock edge file {path}")
    lines = path.read_text().split()
    if not lines or lines[0] != "edge_s":
        raise ValueError(f"{path}: the first line must be edge_s")
    try:
        edges = np.array([float(item) for item in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: an edge time is not a number") from None
    return edges


def jitter_generation(path, ui, low=10e3, high=20e6):
    """Jitter generation of a recorded clock (one edge a clock period of two UI), rms in UI over the band."""
    edges = read_edges(path)
    period = float((edges[-1] - edges[0]) / (len(edges) - 1))
    if abs(period - 2 * ui) > 1e-3 * ui:
        raise ValueError(f"the clock's mean period {period * 1e12:.2f} ps is not 2 UI of {ui * 1e12:.1f} ps")
    error = time_error(edges, period)
    return band_rms(error, 1 / period, low, high) / ui


# Noise file of the three corners

def write_record(path, record):
    values = [record.corner, f"{record.stage_noise:.6g}", f"{record.constant:.6g}", f"{record.period_jitter:.6g}",
              f"{record.r2:.5f}", str(record.band), f"{record.vctrl:.5f}", f"{record.ring:.6g}", f"{record.cpu:.1f}"]
    Path(path).write_text(" ".join(NOISE_COLUMNS) + "\n" + " ".join(values) + "\n")


def parse_row(words, where):
    if len(words) != len(NOISE_COLUMNS):
        raise ValueError(f"{where}: {len(words)} columns, {len(NOISE_COLUMNS)} expected")
    try:
        numbers = [float(word) for word in words[1:]]
    except ValueError:
        raise ValueError(f"{where}: a value is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{where}: a value is not finite")
    record = NoiseRecord(words[0], numbers[0], numbers[1], numbers[2], numbers[3], int(numbers[4]), numbers[5],
                         numbers[6], numbers[7])
    if not (record.stage_noise > 0 and record.constant > 0 and record.ring > 0):
        raise ValueError(f"{where}: the noise density, diffusion constant and ring frequency must be positive")
    if record.r2 < FIT_R2_MIN:
        raise ValueError(f"{where}: the diffusion fit's r2 {record.r2:.3f} is below {FIT_R2_MIN}")
    return record


def read_records(path):
    """{corner: NoiseRecord} from a run's record or the committed noise file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no ring noise file {path}: run make ring-noise")
    records = {}
    header = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if header is None:
            if words != NOISE_COLUMNS:
                raise ValueError(f"{path}:{number}: the header must be {' '.join(NOISE_COLUMNS)}")
            header = words
            continue
        record = parse_row(words, f"{path}:{number}")
        if record.corner in records:
            raise ValueError(f"{path}:{number}: corner {record.corner} given twice")
        records[record.corner] = record
    if not records:
        raise ValueError(f"{path} holds no corner")
    return records


def vco_noise(corner, path=NOISE_FILE):
    """The ring's diffusion constant at a corner, from the noise file."""
    records = read_records(path)
    if corner not in records:
        raise ValueError(f"{path} holds no ring noise for corner {corner}: run make ring-noise")
    return records[corner].constant


def collect(runs, output, generator):
    """Write the noise file from the record of each corner's run."""
    records = {}
    for run in runs:
        for corner, record in read_records(run).items():
            if corner in records:
                raise ValueError(f"corner {corner} comes from two runs")
            records[corner] = record
    lines = [f"# Generated by {generator}. Do not edit, rerun it instead.",
             "# White device noise only: each stage's .noise density at the ring's frequency drives seeded held-random "
             "current sources on the ring's nodes",
             " ".join(NOISE_COLUMNS)]
    for record in records.values():
        lines.append(" ".join([record.corner, f"{record.stage_noise:.6g}", f"{record.constant:.6g}",
                               f"{record.period_jitter:.6g}", f"{record.r2:.5f}", str(record.band),
                               f"{record.vctrl:.5f}", f"{record.ring:.6g}", f"{record.cpu:.1f}"]))
    Path(output).write_text("\n".join(lines) + "\n")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the ring noise runs into the model's noise file")
    parser.add_argument("runs", nargs="+", help="ring_noise.txt of each corner's run")
    parser.add_argument("-o", "--output", default=str(NOISE_FILE))
    parser.add_argument("--generator", required=True, help="the command and run, for the file's first line")
    args = parser.parse_args(argv)
    try:
        records = collect(args.runs, args.output, args.generator)
    except ValueError as error:
        raise SystemExit(f"phasenoise: {error}")
    for record in records.values():
        print(f"phasenoise: {record.corner}: {record.stage_noise:.4e} A^2/Hz, diffusion {record.constant:.4e} s, "
              f"period jitter {record.period_jitter * 1e15:.1f} fs, r2 {record.r2:.4f}")
    print(f"phasenoise: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
