# ----------------------------------------------------------------------------
# model_bench.py    block runs, training and model margins at a corner
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

from scipy import special

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import spice  # noqa: E402
from model.bitmodel import BlockError, Blocks, ModelError, Receiver, stat_eye  # noqa: E402
from model.bitmodel.stateye import Eye  # noqa: E402

# Front-end offset at the summer input, the worst of the offset bench's
# seeds rounded up (10.24 mV at tt and 11.85 mV at ff, offset bench in the
# clean-clone CI run of 5aa18c7, schematic). The data level and the
# threshold are read at the summer output, so the offset is taken through
# the corner's own summer gain.
FRONTEND_OFFSET = 12e-3

# The threshold scan runs before the front-end step, so the data level with
# that offset must stay this far under the threshold's top.
TOP_SHARE = 0.80

# A residual offset moves the slicer's threshold off the eye's centre, and
# the vertical margin loses twice its size. The figure beside each margin
# takes the largest offset after trim that the specification allows.
RESIDUAL_OFFSET = 12e-3

# noise, jitter and tail of the margins
NOISE_RMS  = 1.5e-3
JITTER_RMS = 300e-15
Q          = 7.03

FAILURES = ("offset_fail", "ctle_fail", "lms_fail", "timeout")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def margins(blocks, codes, rate):
    """Margins at the trained codes.

    stat_eye refuses an eye that is closed at every phase. Such an eye has no width, and its height at the
    sampling phase is the 1e-12 point of the ones there, which lies below the centred threshold.
    """
    rx = Receiver(blocks, rate=rate)
    delay = rx.sampling_phase(codes["ctle"])
    try:
        return stat_eye(rx, codes["ctle"], codes["tap"], noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, q=Q,
                        clock_delay=delay)
    except ModelError:
        eye = Eye(rx, codes["ctle"], codes["tap"], delay)
        probability = float(special.ndtr(-Q))
        centre = eye.lower(0.0, probability, NOISE_RMS, JITTER_RMS)
        if centre > 0:
            raise
        return {"margin_mv": 2e3 * centre, "margin_ui": 0.0,
                "isi_eye_mv": 2e3 * eye.lower(0.0, probability, 0.0, 0.0),
                "data_level_mv": 1e3 * float(eye.heights(0.0)[eye.cursors == 0][0]), "closed": True,
                "note": "closed at every sampling phase"}


def threshold_top(blocks):
    """The error slicer's balance at threshold code 63, which must lie above zero."""
    if 63 not in blocks.threshold_codes:
        raise BlockError("the block runs hold no balance at threshold code 63")
    top = blocks.threshold_balance_at(63)
    if top <= 0:
        raise BlockError(f"threshold code 63 balances at {top * 1e3:.3f} mV, not above zero")
    return top


def frontend_offset(blocks):
    """FRONTEND_OFFSET at the summer output, through the slope of the summer's DC sweep at zero."""
    gain = blocks.summer_sweep_gain()
    if not gain > 0:
        raise BlockError(f"the summer's DC gain is {gain:.4g}, so no offset can be referred through it")
    return FRONTEND_OFFSET * gain


def report_margins(figures, suffix, rate):
    """Margins at one rate, estimates at NOISE_RMS and JITTER_RMS."""
    if figures["closed"]:
        print(f"the eye at {rate:g} GBd is {figures['note']}")
    print(f"margin{suffix}_mv = {figures['margin_mv']:.4f}")
    print(f"margin{suffix}_offset_mv = {figures['margin_mv'] - 2e3 * RESIDUAL_OFFSET:.4f}")
    print(f"margin{suffix}_ui = {figures['margin_ui']:.4f}")
    print(f"isi_eye{suffix}_mv = {figures['isi_eye_mv']:.4f}")
    if "isi_eye_ui" in figures:
        print(f"isi_eye{suffix}_ui = {figures['isi_eye_ui']:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model bench: block runs, training, margins")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)

    folder = Path(options.folder or bench.ROOT / "build" / "model" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(options.corner)
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        figures, _, result = bench.own_runs(options.channel, folder, header, cells, options.corner, vdd,
                                               allow_flags=True)
        blocks = Blocks.from_dict(figures)
        codes = result["codes"]
        flags = {name: int(result["flags"][name]) for name in ("done",) + FAILURES}
    except (bench.CornerError, BlockError, RuntimeError, ValueError, KeyError, TypeError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # training
    for name, value in flags.items():
        print(f"flag_{name} = {value}")
    raised = [name for name in FAILURES if flags[name]]
    if raised:
        print(f"training ended with {', '.join(raised)}, so it has no training time; the margins are those "
              "of the codes it left")
    else:
        print(f"train_us = {result['train_us']:.4f}")
        print(f"train_cycles = {result['cycles']}")
        for step, cycles in result["step_cycles"].items():
            print(f"cycles_{step} = {cycles}")
    for name, value in codes.items():
        print(f"code_{name} = {value}")

    # margins
    found = {}
    for suffix, rate in (("", 12), ("14", 14)):
        try:
            found[rate] = margins(blocks, codes, rate * 1e9)
        except (ModelError, BlockError) as problem:
            print(f"no eye was found at {rate} GBd on the codes of the training, so no margin is reported")
            print(f"margins at {rate} GBd: {problem}", file=sys.stderr)
            continue
        report_margins(found[rate], suffix, rate)
    if 12 not in found:
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0

    # data level against the threshold's top, front-end offset added
    # A training that ended with a flag already fails its rows, and its
    # codes need not sit on a working threshold, so the range is not judged.
    if raised:
        print("the threshold's range is not judged on a training that ended with a flag")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0
    try:
        top, offset = threshold_top(blocks), frontend_offset(blocks)
    except BlockError as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    level = found[12]["data_level_mv"] * 1e-3
    print(f"data_level_mv = {level * 1e3:.3f}")
    print(f"threshold_top_mv = {top * 1e3:.3f}")
    print(f"frontend_offset_mv = {offset * 1e3:.3f}")
    print(f"data_level_pct_of_top = {100 * (level + offset) / top:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if level + offset > TOP_SHARE * top:
        print(f"model bench failed: the data level with the front-end offset is {100 * (level + offset) / top:.2f}% "
              f"of the threshold's top, over {100 * TOP_SHARE:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
