#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import spectrum  # noqa: E402
from whole_post import PostError, read_wrdata  # noqa: E402

LOAD_OHMS = 50.0
MIN_PERIODS = 8
TYPICAL_FIN = 11.5e9
HARMONICS = (1, 2, 3, 4)
TRIALS = 6
MIDSCALE = 32
OFFSET_LIMIT_MV = 0.1
REJECTION_LIMIT_DB = 45.0
CORNER_ORDER = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
WHOLE_FOLDER = re.compile(r"(?P<corner>[A-Za-z0-9]+)_fin_(?P<fin>[0-9.eE+-]+)(?:_sample_(?P<sample>\d+))?")
SAMPLE_FOLDER = re.compile(r"tt_sample_(?P<sample>\d+)")
SWEEP_LOG = pathlib.Path("spec/gain_sweep/tt/command.log")
FIGURE_INCHES = (6.0, 4.0)
FIGURE_DPI = 100


class DataError(Exception):
    pass


# READING

def printed(path, names):
    """Figures printed as NAME = NUMBER in a log, for the names asked. A name that is missing,
    printed twice or not a finite number fails."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise DataError(f"{path}:{number}: {name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return found


def netlist_kind(folder):
    """'extracted core' when the run's cells hold a drawn and extracted cell, else 'schematic'."""
    cells = pathlib.Path(folder) / "cells.spice"
    try:
        with open(cells, errors="replace") as stream:
            head = [stream.readline() for _ in range(20)]
    except OSError as error:
        raise DataError(f"{cells}: cannot read ({error.strerror or error})") from None
    if any(line.startswith("*") and "extracted" in line for line in head):
        return "extracted core"
    return "schematic"


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def whole_runs(report):
    """Rejection, mid-scale rejection and gain of every whole-circuit run, by (corner, fin, sample)."""
    base = pathlib.Path(report) / "spec/whole"
    if not base.is_dir():
        raise DataError(f"{base}: no whole-circuit runs")
    runs = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        match = WHOLE_FOLDER.fullmatch(folder.name)
        if not match:
            raise DataError(f"{folder}: not a <corner>_fin_<hertz>[_sample_<n>] folder")
        fin = float(match.group("fin"))
        sample = int(match.group("sample")) if match.group("sample") else None
        figures = printed(folder / "post.log", ("rejection_db", "midscale_rejection_db", "gain_db"))
        figures["kind"] = netlist_kind(folder)
        runs[(match.group("corner"), fin, sample)] = figures
    if not runs:
        raise DataError(f"{base}: no whole-circuit runs")
    return runs


def comparator_offsets(report):
    """offset_mv of each mismatch sample at tt, by sample number."""
    base = pathlib.Path(report) / "spec/comparator"
    offsets, kinds = {}, set()
    folders = sorted(base.glob("tt_sample_*")) if base.is_dir() else []
    for folder in folders:
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if not match:
            raise DataError(f"{folder}: not a tt_sample_<n> folder")
        offsets[int(match.group("sample"))] = printed(folder / "run.log", ("offset_mv",))["offset_mv"]
        kinds.add(netlist_kind(folder))
    if len(offsets) < 2:
        raise DataError(f"{base}: {len(offsets)} mismatch samples, too few for a sigma")
    return offsets, kinds


def three_sigma(values):
    """Mean, sample standard deviation, and mean -/+ 3 sigma."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise DataError(f"{len(values)} values, too few for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def worst_bound(low, high):
    """The bound farther from zero, as the two-sided offset row judges it."""
    return low if abs(low) > abs(high) else high


def worst_rejection(runs, name="rejection_db"):
    """Lowest figure over the runs and the run that gave it."""
    if not runs:
        raise DataError("no runs to pick the worst from")
    where = min(runs, key=lambda key: (runs[key][name], str(key)))
    return where, runs[where][name]


def search_codes(report):
    """Code after each calibration clock at every corner from the model bench, or None when the
    report holds no model runs."""
    base = pathlib.Path(report) / "spec/model"
    if not base.is_dir():
        return None
    names = [f"trial_{number}" for number in range(1, TRIALS + 1)] + ["final_code"]
    codes = {}
    for folder in sorted((path for path in base.iterdir() if path.is_dir()), key=lambda path: corner_key(path.name)):
        figures = printed(folder / "command.log", names)
        trail = []
        for name in names:
            value = figures[name]
            if value != int(value) or not 0 <= value < 64:
                raise DataError(f"{folder / 'command.log'}: {name} = {value} is not a code in 0..63")
            trail.append(int(value))
        codes[folder.name] = trail
    if not codes:
        raise DataError(f"{base}: no corner folders")
    return codes


def sweep_log(sweep):
    sweep = pathlib.Path(sweep)
    for candidate in (sweep / SWEEP_LOG, sweep / "command.log"):
        if candidate.is_file():
            return candidate
    raise DataError(f"{sweep}: no {SWEEP_LOG} and no command.log")


def gain_sweep(sweep):
    """(input dBm, gain dB) pairs of the gain sweep, in the order printed, and its netlist kind."""
    log = sweep_log(sweep)
    text = log.read_text(errors="replace")
    numbers = sorted({int(number) for number in re.findall(r"(?m)^\s*gain_db_(\d+)\s*=", text)})
    if not numbers:
        raise DataError(f"{log}: no gain_db_<n>")
    if numbers != list(range(1, len(numbers) + 1)):
        raise DataError(f"{log}: gain_db_<n> numbered {numbers}, not 1 to {len(numbers)}")
    names = [f"{kind}_{number}" for number in numbers for kind in ("pin_dbm", "gain_db")]
    figures = printed(log, names)
    points = [(figures[f"pin_dbm_{number}"], figures[f"gain_db_{number}"]) for number in numbers]
    return points, netlist_kind(log.parent)


def output_spectrum(folder, fin):
    """Output power in dBm into 50 ohm at each harmonic of fin over the calibrated window."""
    try:
        time, value = read_wrdata(pathlib.Path(folder) / "out_cal.txt")
        phasors = spectrum.harmonics(time, value, fin, list(HARMONICS), min_periods=MIN_PERIODS)
        return {order: spectrum.power_dbm(abs(phasor), LOAD_OHMS) for order, phasor in zip(HARMONICS, phasors)}
    except PostError as error:
        raise DataError(str(error)) from None
    except ValueError as error:
        raise DataError(f"{folder}: {error}") from None


def kind_label(kinds):
    kinds = set(kinds)
    if kinds == {"extracted core"}:
        return "extracted layout of wacod_rfcore, bias, comparator and buffer schematic"
    if len(kinds) == 1:
        return kinds.pop()
    return "mixed netlists: " + ", ".join(sorted(kinds))


# PLOTTING

def figure(plt, title, caption):
    fig, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=7, wrap=True)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)
    return fig, axes


def save(plt, fig, path):
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def nominal(runs):
    """Runs without mismatch, by corner, each sorted by input frequency."""
    curves = {}
    for (corner, fin, sample), figures in runs.items():
        if sample is None:
            curves.setdefault(corner, []).append((fin, figures))
    return {corner: sorted(curves[corner], key=lambda item: item[0]) for corner in sorted(curves, key=corner_key)}


def plot_rejection(plt, runs, run_name, path):
    fig, axes = figure(plt, "Fundamental rejection against input frequency",
                       f"{run_name}; {kind_label(item['kind'] for item in runs.values())}")
    for corner, curve in nominal(runs).items():
        colour = CORNER_COLOURS.get(corner)
        fins = [fin / 1e9 for fin, _ in curve]
        axes.plot(fins, [item["rejection_db"] for _, item in curve], "o-", color=colour,
                  label=f"{corner}, calibrated")
        axes.plot(fins, [item["midscale_rejection_db"] for _, item in curve], "s--", color=colour,
                  markerfacecolor="none", label=f"{corner}, mid-scale code")
    samples = [(fin, item) for (corner, fin, sample), item in runs.items() if sample is not None]
    if samples:
        axes.plot([fin / 1e9 for fin, _ in samples], [item["rejection_db"] for _, item in samples], "x",
                  color="0.3", label=f"tt, calibrated, {len(samples)} mismatch samples")
    axes.axhline(REJECTION_LIMIT_DB, color="0.2", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Input frequency (GHz)", fontsize=9)
    axes.set_ylabel("Rejection of fin at the output (dB)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    save(plt, fig, path)


def plot_gain_frequency(plt, runs, run_name, path):
    fig, axes = figure(plt, "Conversion gain against input frequency, -3 dBm input",
                       f"{run_name}; {kind_label(item['kind'] for item in runs.values())}")
    for corner, curve in nominal(runs).items():
        axes.plot([fin / 1e9 for fin, _ in curve], [item["gain_db"] for _, item in curve], "o-",
                  color=CORNER_COLOURS.get(corner), label=corner)
    axes.set_xlabel("Input frequency (GHz)", fontsize=9)
    axes.set_ylabel("Gain, 2 fin out over available in (dB)", fontsize=9)
    axes.legend(fontsize=8)
    save(plt, fig, path)


def plot_gain_power(plt, points, kind, sweep_name, path):
    fig, axes = figure(plt, "Conversion gain against input power, tt, 11.5 GHz",
                       f"{sweep_name}; {kind_label([kind])}")
    axes.plot([power for power, _ in points], [gain for _, gain in points], "o-", color="tab:blue")
    axes.set_xlabel("Available input power (dBm)", fontsize=9)
    axes.set_ylabel("Gain, 2 fin out over available in (dB)", fontsize=9)
    save(plt, fig, path)


def plot_spectrum(plt, powers, fin, kind, run_name, path):
    fig, axes = figure(plt, f"Output spectrum after calibration, tt, fin = {fin / 1e9:g} GHz",
                       f"{run_name}; {kind_label([kind])}")
    orders = list(powers)
    floor = math.floor(min(powers.values()) / 10) * 10 - 10
    axes.bar([f"{order} fin\n{order * fin / 1e9:g} GHz" for order in orders],
             [powers[order] - floor for order in orders], bottom=floor, color="tab:blue", width=0.5)
    for index, order in enumerate(orders):
        axes.text(index, powers[order] + 1, f"{powers[order]:.1f}", ha="center", fontsize=8)
    axes.set_ylim(floor, max(powers.values()) + 8)
    axes.set_ylabel("Power into 50 ohm (dBm)", fontsize=9)
    save(plt, fig, path)


def plot_search(plt, codes, run_name, path):
    fig, axes = figure(plt, "Trim code against calibration clock", f"{run_name}; model")
    clocks = list(range(TRIALS + 2))
    for corner, trail in codes.items():
        axes.step(clocks, [MIDSCALE] + trail, where="post", marker="o", markersize=3,
                  color=CORNER_COLOURS.get(corner), label=f"{corner}, ends at {trail[-1]}")
    axes.set_xticks(clocks)
    axes.set_xlabel("valid edge after the reset release (1 only auto-zeroes)", fontsize=9)
    axes.set_ylabel("Code held", fontsize=9)
    axes.set_ylim(-2, 65)
    axes.legend(fontsize=8)
    save(plt, fig, path)


def plot_offsets(plt, offsets, kinds, run_name, path):
    mean, _, low, high = three_sigma(offsets.values())
    fig, axes = figure(plt, f"Comparator offset after auto-zero, tt, {len(offsets)} mismatch samples",
                       f"{run_name}; {kind_label(kinds)} (bias and comparator)")
    samples = sorted(offsets)
    axes.plot(samples, [offsets[sample] for sample in samples], "o", color="tab:blue", markersize=4)
    for bound in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axhline(bound, color="tab:red", linewidth=0.9)
    axes.axhline(mean, color="0.3", linewidth=0.7)
    for bound in (low, high):
        axes.axhline(bound, color="0.3", linewidth=0.8, linestyle="--")
    axes.text(samples[-1], high, f"mean + 3 sigma = {high:.4f} mV", ha="right", va="bottom", fontsize=7)
    axes.text(samples[-1], low, f"mean - 3 sigma = {low:.4f} mV", ha="right", va="top", fontsize=7)
    axes.set_xlabel("Mismatch sample", fontsize=9)
    axes.set_ylabel("Offset at the detector output (mV)", fontsize=9)
    axes.set_ylim(-1.3 * OFFSET_LIMIT_MV, 1.3 * OFFSET_LIMIT_MV)
    save(plt, fig, path)


def leave_out(path, reason):
    note = f"note: {path.name} left out: {reason}"
    if path.exists():
        path.unlink()
        note += " (the older picture was removed)"
    print(note)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off report")
    parser.add_argument("--report", required=True, help="sign-off report folder, e.g. build/signoff/wacod")
    parser.add_argument("--sweep", help="signoff sim folder of the gain sweep")
    parser.add_argument("--run-name", required=True, help="run that made the report, for the captions")
    parser.add_argument("--sweep-name", help="run that made the gain sweep (default: the sweep folder)")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the PNGs")
    options = parser.parse_args(argv)

    out = pathlib.Path(options.out)
    try:
        report = pathlib.Path(options.report)
        if not report.is_dir():
            raise DataError(f"{report}: no such report folder")

        # READ EVERYTHING FIRST
        runs = whole_runs(report)
        typical = (pathlib.Path(report) / "spec/whole" / f"tt_fin_{TYPICAL_FIN}")
        if not typical.is_dir():
            raise DataError(f"{typical}: no typical whole run for the spectrum")
        powers = output_spectrum(typical, TYPICAL_FIN)
        offsets, kinds = comparator_offsets(report)
        codes = search_codes(report)
        sweep = gain_sweep(options.sweep) if options.sweep else None
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    plot_rejection(plt, runs, options.run_name, out / "rejection.png")
    plot_gain_frequency(plt, runs, options.run_name, out / "gain_frequency.png")
    plot_spectrum(plt, powers, TYPICAL_FIN, netlist_kind(typical), options.run_name, out / "spectrum.png")
    plot_offsets(plt, offsets, kinds, options.run_name, out / "comparator_offset.png")
    if sweep is None:
        leave_out(out / "gain_power.png", "no --sweep folder was given")
    else:
        plot_gain_power(plt, *sweep, options.sweep_name or f"gain sweep in {options.sweep}", out / "gain_power.png")
    if codes is None:
        leave_out(out / "search_codes.png", f"{report}/spec/model holds no model bench runs")
    else:
        plot_search(plt, codes, options.run_name, out / "search_codes.png")

    mean, sigma, low, high = three_sigma(offsets.values())
    where, value = worst_rejection({key: item for key, item in runs.items()})
    print(f"worst_rejection_db = {value:.4f} at {where[0]} fin={where[1]:g}"
          + (f" sample {where[2]}" if where[2] is not None else ""))
    print(f"offset_mean_mv = {mean:.4f}, sigma {sigma:.4f}, 3 sigma bounds {low:.4f} and {high:.4f}, "
          f"worst {worst_bound(low, high):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
