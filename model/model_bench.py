# ----------------------------------------------------------------------------
# model_bench.py    block runs, training and model margins at a corner
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import corner as bench  # noqa: E402
from model.bitmodel import BlockError, Blocks, Receiver, stat_eye  # noqa: E402

FRONTEND_OFFSET = 8e-3

# A residual offset moves the slicer's threshold off the eye's centre, and
# the vertical margin loses twice its size. The figure beside each margin
# takes the largest offset after trim that the specification allows.
RESIDUAL_OFFSET = 12e-3


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def margins(blocks, codes, rate):
    rx = Receiver(blocks, rate=rate)
    return stat_eye(rx, codes["ctle"], codes["tap"], clock_delay=rx.sampling_phase(codes["ctle"]))


def main():
    parser = argparse.ArgumentParser(description="model bench: block runs, training, margins")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()

    folder = Path(options.folder or bench.ROOT / "build" / "model" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = bench.supply(options.corner)
    try:
        header = bench.header_file(folder, options.corner)
        cells = bench.cells_file(folder)
        figures, _, result = bench.shared_runs(options.channel, folder, header, cells, options.corner, vdd)
        blocks = Blocks.from_dict(figures)
        codes = result["codes"]
        at12 = margins(blocks, codes, 12e9)
        at14 = margins(blocks, codes, 14e9)
    except (bench.CornerError, BlockError, RuntimeError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # training
    print(f"train_us = {result['train_us']:.4f}")
    print(f"train_cycles = {result['cycles']}")
    for step, cycles in result["step_cycles"].items():
        print(f"cycles_{step} = {cycles}")
    for name, value in codes.items():
        print(f"code_{name} = {value}")

    # margins, estimates at 1.5 mV rms noise and 300 fs rms jitter
    print(f"margin_mv = {at12['margin_mv']:.4f}")
    print(f"margin_offset_mv = {at12['margin_mv'] - 2e3 * RESIDUAL_OFFSET:.4f}")
    print(f"margin_ui = {at12['margin_ui']:.4f}")
    print(f"isi_eye_mv = {at12['isi_eye_mv']:.4f}")
    print(f"isi_eye_ui = {at12['isi_eye_ui']:.4f}")
    print(f"margin14_mv = {at14['margin_mv']:.4f}")
    print(f"margin14_offset_mv = {at14['margin_mv'] - 2e3 * RESIDUAL_OFFSET:.4f}")
    print(f"margin14_ui = {at14['margin_ui']:.4f}")
    print(f"isi_eye14_mv = {at14['isi_eye_mv']:.4f}")
    print(f"isi_eye14_ui = {at14['isi_eye_ui']:.4f}")

    # data level against the threshold's top, front-end offset added
    slicer = figures["slicer"]
    top = slicer["threshold_balance_v"][slicer["threshold_codes"].index(63)]
    level = at12["data_level_mv"] * 1e-3
    print(f"data_level_mv = {level * 1e3:.3f}")
    print(f"threshold_top_mv = {top * 1e3:.3f}")
    print(f"data_level_pct_of_top = {100 * (level + FRONTEND_OFFSET) / top:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
