#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# train.py    one RTL training from reset against the model
# ----------------------------------------------------------------------------

import argparse
import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import simulate  # noqa: E402

WORD_CLOCK_HZ = 750e6
MODES = ("short", "long")
FLAGS = ("offset_fail", "ctle_fail", "lms_fail", "timeout")


class TrainingError(RuntimeError):
    pass


def train(figures_json_path, mode, folder, seed=1, offsets=None, noise_rms=1.5e-3):
    """Train the RTL from reset in Icarus against the model built from one corner's block figures.

    Returns the codes found, the STATUS flags, step_cycles (trim, ctle, final, frontend), cycles from reset release to
    done (the host's write of CTRL included), train_us for a run that ends done with no failure flag (None
    otherwise), and the code trace as rows of [cycle, ctle, tap, thr, ofs_even, ofs_odd, ofs_err].
    """
    figures = Path(figures_json_path).resolve()
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is neither short nor long")
    if not figures.is_file():
        raise FileNotFoundError(f"no block figures at {figures}")
    json.loads(figures.read_text())

    before = cpu_seconds()
    folder = Path(folder)
    runner = simulate.build(folder)
    settings = {"figures": str(figures), "mode": mode, "seed": int(seed), "offsets": dict(offsets or {}),
                "noise": float(noise_rms)}
    records = [record for record in simulate.run(runner, folder, "training_run", settings)
               if record.get("name") == "training_run"]
    if not records or "end" not in records[0]:
        reason = records[0].get("error", "no record") if records else "no record"
        raise TrainingError(f"the training run stopped: {reason}; see {Path(folder) / 'sim.log'}")
    record = records[0]

    flags = record["flags"]
    clean = bool(flags["done"]) and not flags["busy"] and not any(flags[name] for name in FLAGS)
    return {
        "mode": mode,
        "codes": record["codes"],
        "flags": flags,
        "passed": clean,
        "metric_code": record["metric"],
        "step_cycles": record["cycles"],
        "cycles": record["end"],
        "train_us": record["end"] / WORD_CLOCK_HZ * 1e6 if clean else None,
        "trace": record["trace"],
        "ranks": record["ranks"],
        "cpu_s": cpu_seconds() - before,
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="One training of the RTL from reset against the model")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--figures", help="JSON file of block figures for one corner and channel")
    source.add_argument("--synthetic", choices=MODES, help="write the model's synthetic figures of this route first")
    parser.add_argument("--mode", choices=MODES, help="channel mode to train (default: the route's)")
    parser.add_argument("--folder", default=str(simulate.ROOT / "build" / "logic" / "train"))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    figures = arguments.figures
    if arguments.synthetic:
        from model.bitmodel import synthetic_blocks

        folder.mkdir(parents=True, exist_ok=True)
        figures = folder / f"synthetic_{arguments.synthetic}.json"
        figures.write_text(json.dumps(synthetic_blocks(arguments.synthetic)))
    mode = arguments.mode or arguments.synthetic
    if mode is None:
        parser.error("--mode is needed with --figures")

    try:
        result = train(figures, mode, folder, seed=arguments.seed)
    except (TrainingError, simulate.SimulationError, OSError, ValueError) as error:
        print(f"training could not run: {error}", file=sys.stderr)
        return 2

    for name, code in result["codes"].items():
        print(f"{name}_code = {code}" if not name.startswith("ofs") else f"{name} = {code}")
    for name in FLAGS:
        print(f"{name} = {result['flags'][name]}")
    print(f"metric_code = {result['metric_code']}")
    for step, cycles in result["step_cycles"].items():
        print(f"{step}_cycles = {cycles}")
    print(f"train_cycles = {result['cycles']}")
    if result["train_us"] is not None:
        print(f"train_us = {result['train_us']:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
