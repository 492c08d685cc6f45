#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# training_trace.py    training codes against time from reset release
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import spice  # noqa: E402
from tb.train import WORD_CLOCK_HZ  # noqa: E402

STEPS      = ("trim", "ctle", "final", "frontend")
COLUMNS    = ("cycle", "ctle", "tap", "thr", "ofs_even", "ofs_odd", "ofs_err")
LINK_CODES = ("ctle", "tap", "thr")
TRIM_CODES = ("ofs_even", "ofs_odd", "ofs_err")


class TraceError(ValueError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Steps and trace
# ----------------------------------------------------------------------------

def step_spans(step_cycles, end):
    """First and last word cycle of each step, in the sequencer's order.

    The steps run back to back and the last ends on the cycle that done is seen, so each span is counted back
    from the end. Whatever lies before the first step is the host's write and the start.
    """
    missing = [name for name in STEPS if name not in step_cycles]
    if missing:
        raise TraceError(f"step cycles lack {', '.join(missing)}")
    counts = [step_cycles[name] for name in STEPS]
    if any(isinstance(count, bool) or not isinstance(count, int) or count <= 0 for count in counts):
        raise TraceError(f"step cycles {counts} are not all positive whole numbers")
    if isinstance(end, bool) or not isinstance(end, int) or end < sum(counts):
        raise TraceError(f"the training ends at cycle {end!r}, before its {sum(counts)} counted cycles")
    spans = {}
    stop = end
    for name, count in reversed(list(zip(STEPS, counts))):
        spans[name] = (stop - count + 1, stop)
        stop -= count
    return {name: spans[name] for name in STEPS}


def trace_columns(rows, end):
    """Trace rows of [cycle, codes...] as columns that hold each code from its change to the end."""
    if not rows:
        raise TraceError("the trace is empty")
    for row in rows:
        if len(row) != len(COLUMNS) or any(isinstance(value, bool) or not isinstance(value, int) for value in row):
            raise TraceError(f"trace row {row!r} is not {len(COLUMNS)} whole numbers")
        if any(not 0 <= value < 64 for value in row[1:]):
            raise TraceError(f"trace row {row!r} holds a code outside 0 to 63")
    cycles = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])) or cycles[-1] > end:
        raise TraceError("trace cycles do not rise to the end of the training")
    columns = {name: [row[index] for row in rows] + [rows[-1][index]] for index, name in enumerate(COLUMNS)}
    columns["cycle"][-1] = end
    return columns


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path, corner, channel, trained, spans):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = trace_columns(trained["trace"], trained["cycles"])
    time_us = [cycle / WORD_CLOCK_HZ * 1e6 for cycle in columns["cycle"]]
    setting = spice.corners()[corner]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for axes, names, place in ((upper, LINK_CODES, "upper left"), (lower, TRIM_CODES, "lower right")):
        for name, style in zip(names, ("-", "--", "-")):
            axes.step(time_us, columns[name], where="post", linestyle=style, linewidth=1, label=name)
        axes.set_ylim(-2, 72)
        axes.set_yticks(range(0, 65, 16))
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=8, loc=place, ncol=3)
        for index, name in enumerate(STEPS):
            first, last = spans[name]
            if index % 2:
                axes.axvspan((first - 1) / WORD_CLOCK_HZ * 1e6, last / WORD_CLOCK_HZ * 1e6, color="0.92", zorder=0)

    # step names above the plot, the narrow trim step's flush left
    labels = {"trim": "offset\ntrim", "ctle": "CTLE search", "final": "final\nLMS", "frontend": "front-end\noffset"}
    for name in STEPS:
        first, last = spans[name]
        middle = (first - 1 + last) / 2 / WORD_CLOCK_HZ * 1e6
        upper.text(0 if name == "trim" else middle, 1.02, labels[name], transform=upper.get_xaxis_transform(),
                   fontsize=7, ha="left" if name == "trim" else "center", va="bottom")
    upper.set_ylabel("link codes")
    lower.set_ylabel("trim codes")
    lower.set_xlabel("time from reset release (µs, 750 MHz word clock)")
    lower.set_xlim(0, time_us[-1] * 1.01)
    figure.suptitle(f"RTL training in Icarus against the model, {corner} corner ({setting['vdd']} V, "
                    f"{setting['temp']} C), {channel} channel", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="codes of one RTL training against the model, against time")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--folder", help="run folder (default build/training_trace/CORNER-CHANNEL)")
    parser.add_argument("--plot", default=str(bench.ROOT / "doc" / "training_trace.png"))
    options = parser.parse_args()

    folder = Path(options.folder or bench.ROOT / "build" / "training_trace" /
                  f"{options.corner}-{options.channel}").resolve()
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        vdd = spice.supply(options.corner)
        _, _, trained = bench.own_runs(options.channel, folder, header, cells, options.corner, vdd)
        spans = step_spans(trained["step_cycles"], trained["cycles"])
        plot(options.plot, options.corner, options.channel, trained, spans)
    except (bench.CornerError, TraceError, RuntimeError, OSError, ValueError) as problem:
        print(f"training trace failed: {problem}", file=sys.stderr)
        return 1

    print(f"corner = {options.corner}")
    print(f"channel = {options.channel}")
    print(f"train_us = {trained['train_us']:.4f}")
    print(f"train_cycles = {trained['cycles']}")
    for name in STEPS:
        first, last = spans[name]
        print(f"{name}_cycles = {trained['step_cycles'][name]}")
        print(f"{name}_us = {(first - 1) / WORD_CLOCK_HZ * 1e6:.4f} {last / WORD_CLOCK_HZ * 1e6:.4f}")
    for name, value in trained["codes"].items():
        print(f"code_{name} = {value}")
    print(f"trace_changes = {len(trained['trace'])}")
    print(f"plot = {options.plot}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
