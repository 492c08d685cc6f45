# ----------------------------------------------------------------------------
# start_polarity.py    lane runs starting on a one and on a zero
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import lane, measure, spice  # noqa: E402

ROOT = lane.ROOT

# Enough for the pads' offset from the bits sent to show a charged coupling
# capacitor, and for every lane to be aligned on a dozen of its own bits. The run goes
# on past the window for the 3 ns over which the pad delay is searched.
SENT_UI = 150
TAIL_UI = 40
PAD_OFFSET_MAX_MV = 5.0


class PolarityError(RuntimeError):
    pass


def polarity_bits(bits, first):
    """The window sent as it is when it starts on first, or inverted."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise PolarityError("the window holds no bits or values that are not bits")
    if isinstance(first, bool) or first not in (0, 1):
        raise PolarityError(f"a run starts on a one or a zero, not {first!r}")
    return bits if bits[0] == first else 1 - bits


def compare(runs):
    """Both runs must hold their pads centred and give the same error count."""
    if set(runs) != {0, 1}:
        raise PolarityError("a run starting on a one and one starting on a zero are needed")
    faults = []
    for first, result in sorted(runs.items()):
        if abs(result["pad_offset_mv"]) > PAD_OFFSET_MAX_MV:
            faults.append(f"starting on a {first}, the pads' offset from the bits sent is "
                          f"{result['pad_offset_mv']:.2f} mV")
    if runs[0]["errors"] != runs[1]["errors"]:
        faults.append(f"{runs[1]['errors']} errors starting on a one against {runs[0]['errors']} on a zero")
    return faults


def main():
    parser = argparse.ArgumentParser(description="lane runs that start on a one and on a zero")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    options = parser.parse_args()

    from model.bitmodel import BlockError, Blocks, ModelError, Receiver

    folder = Path(options.folder or ROOT / "build" / "polarity" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(options.corner)
    runs = {}
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        flops = bench.flop_inputs(folder)
        figures, _, trained = bench.own_runs(options.channel, folder, header, cells, options.corner, vdd)
        rx = Receiver(Blocks.from_dict(figures), rate=lane.RATE)
        codes = trained["codes"]
        delay = rx.sampling_phase(codes["ctle"])

        _, window = lane.pattern()
        start = lane.IDLE_UI * lane.UNIT
        stop = (lane.IDLE_UI + SENT_UI + TAIL_UI) * lane.UNIT
        for first in (1, 0):
            bits = polarity_bits(window[:SENT_UI], first)
            run_folder = folder / f"starts_{first}"
            t, waves = lane.simulate(options.channel, codes, 2.0 * bits - 1.0, delay, stop, run_folder, header,
                                     cells, flops)
            result, _ = lane.figures_of(t, waves, bits, vdd, start)
            runs[first] = result
            print(f"starts_{first}_errors = {result['errors']}")
            print(f"starts_{first}_bits = {result['bits']}")
            print(f"starts_{first}_pad_mean_mv = {result['pad_mean_mv']:.3f}")
            print(f"starts_{first}_pad_offset_mv = {result['pad_offset_mv']:.3f}")
        faults = compare(runs)
    except (lane.LaneError, measure.MeasureError, bench.CornerError, BlockError, ModelError, PolarityError) as problem:
        if isinstance(problem, bench.TrainingFlagged):
            print("\n".join(problem.figures()))
        print(f"start polarity failed: {problem}", file=sys.stderr)
        return 1

    for name, value in codes.items():
        print(f"code_{name} = {value}")
    for fault in faults:
        print(f"start polarity failed: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
