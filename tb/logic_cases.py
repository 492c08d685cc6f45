# ----------------------------------------------------------------------------
# logic_cases.py    cocotb cases of the training logic against the model
# ----------------------------------------------------------------------------

import json
import os

import cocotb

from model.bitmodel import Blocks, Receiver, synthetic_blocks
from word_driver import (CODES_LINK, CODES_OFFSET, CTRL, FLAGS, LONG, OFFSET_NAMES, OVERRIDE, PRBS, PRBS_ENABLE,
                         START, STATUS, WORD_CLOCK_HZ, WordDriver, pack, prbs15, residual_offsets, trim_targets)

PATTERN = prbs15(32767)
NOISE = 1.5e-3
MISMATCH = {"even": 7.0e-3, "odd": -11.0e-3, "err": 4.0e-3}
RANGES = {"short": range(56, 64), "long": range(48, 56)}
FLOOR_CODE = 34
TRAINING_LIMIT_US = 50
CTLE_TIME_OUT = 21372
CHECK_WORDS = 256


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}
        self.summary = {}

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
        return condition

    def training(self, driver, end):
        """Step cycles and, for a run that ended, its time from reset release. Only a run that ends with no
        failure flag has a training time; any other gives the time of its end."""
        for step, cycles in driver.step_cycles.items():
            self.figures[f"{step}_cycles"] = cycles
        result = driver.result()
        if end is not None:
            clean = not any(result["flags"][flag] for flag in FLAGS)
            self.figures["train_cycles" if clean else "end_cycles"] = end
            self.figures["train_us" if clean else "end_us"] = round(end / WORD_CLOCK_HZ * 1e6, 3)
        self.summary = {"codes": result["codes"], "flags": result["flags"], "metric": result["metric"],
                        "ranks": result["ranks"]}

    def entry(self):
        return {"name": self.name, "passed": not self.misses, "misses": self.misses,
                "figures": self.figures, **self.summary}


def record(entry):
    with open(os.environ["LOGIC_RECORDS"], "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def bench_case(*names):
    """A cocotb test that fills one record per name; an exception is a miss of every record still open."""
    def wrap(function):
        async def run(dut):
            cases = {name: Case(name) for name in names}
            try:
                await function(dut, *cases.values())
            except Exception as error:
                for case in cases.values():
                    case.misses.append(f"{type(error).__name__}: {error}")
                raise
            finally:
                for case in cases.values():
                    record(case.entry())
            missed = [f"{case.name}: {'; '.join(case.misses)}" for case in cases.values() if case.misses]
            assert not missed, " | ".join(missed)
        run.__name__ = function.__name__
        run.__qualname__ = function.__qualname__
        return cocotb.test()(run)
    return wrap


# ----------------------------------------------------------------------------
# Figures and expectations
# ----------------------------------------------------------------------------
# The CTLE responses of the synthetic figures do not depend on the route, so
# a route can carry both modes' codes for the restart case.

def all_codes(channel):
    figures = synthetic_blocks(channel)
    other = synthetic_blocks("short" if channel == "long" else "long")
    figures["ctle"].update(other["ctle"])
    figures["codes"] = sorted(figures["codes"] + other["codes"])
    return figures


def scaled(figures, block, key, factor):
    table = figures[block]
    if key == "response":
        table["response"] = dict(table["response"], re=[value * factor for value in table["response"]["re"]],
                                 im=[value * factor for value in table["response"]["im"]])
    else:
        table[key] = [value * factor for value in table[key]]
    return figures


def tap_targets(stream, codes, tap_step):
    """Tap code that cancels the first post-cursor at each CTLE code, 0 where it is negative. The
    post-cursor is the correlation of the main-path samples with the bit before, on the stream's own
    pattern."""
    probe = stream.receiver.stream(PATTERN, noise_rms=0.0)
    levels = [2 * bit - 1 for bit in PATTERN]
    targets = {}
    for code in codes:
        probe.set_codes({"ctle": code, "tap": 0, "thr": 32, "ofs_even": 32, "ofs_odd": 32, "ofs_err": 32})
        main = probe.main
        cursor = sum(main[n] * levels[n - 1] for n in range(len(main))) / len(main)
        targets[code] = min(63, max(0, round(cursor / tap_step)))
    return targets


def check_taps(case, driver, stream, tolerance=2):
    blocks = stream.receiver.blocks
    targets = tap_targets(stream, [rank["ctle"] for rank in driver.ranks],
                          blocks.tap_voltage(1) - blocks.tap_voltage(0))
    for rank in driver.ranks:
        target = targets[rank["ctle"]]
        case.expect(abs(rank["tap"] - target) <= tolerance,
                    f"tap {rank['tap']} after LMS at CTLE {rank['ctle']}, {target} cancels h1")
    case.figures["tap_targets_largest"] = max(targets.values())


def check_trim(case, driver, targets, tolerance, codes=None):
    codes = codes or driver.result()["codes"]
    for name, target in targets.items():
        case.expect(abs(codes[name] - target) <= tolerance,
                    f"{name} {codes[name]} is not within {tolerance} of {target}")


def check_residual(case, driver, blocks, offsets):
    """The data slicers' offset after the front-end correction, against 1.5 trim steps and half a threshold
    step. The trim's own codes, before the correction, give the offset that was left without it."""
    trim_step = blocks.trim_balance(31) - blocks.trim_balance(32)
    threshold_step = blocks.threshold_balance_at(33) - blocks.threshold_balance_at(32)
    limit = 1e3 * (1.5 * trim_step + 0.5 * threshold_step)
    if not case.expect(driver.trimmed is not None, "the front-end step never ran"):
        return
    after = residual_offsets(blocks, driver.result()["codes"], offsets)
    before = residual_offsets(blocks, driver.trimmed, offsets)
    for name in ("even", "odd"):
        case.figures[f"residual_{name}_mv"] = round(after[name], 2)
        case.figures[f"uncorrected_{name}_mv"] = round(before[name], 2)
        case.expect(abs(after[name]) <= limit,
                    f"{name} slicer {after[name]:.2f} mV off after training, limit {limit:.2f} mV")
    case.figures["trim_shift"] = driver.trimmed["ofs_even"] - driver.result()["codes"]["ofs_even"]


def check_clean(case, driver, mode):
    flags = driver.result()["flags"]
    clean = case.expect(flags["done"] and not flags["busy"], "training did not end with done set and busy clear")
    for flag in FLAGS:
        clean &= case.expect(not flags[flag], f"{flag} is set")
    clean &= case.expect(driver.state["ctle"] in RANGES[mode],
                         f"CTLE code {driver.state['ctle']} is outside the {mode} range")
    return clean


# Cases on the same figures share one Receiver, which keeps its impulse
# responses. Each case still has its own stream, noise and offsets.
RECEIVERS = {}


def stream_for(figures, offsets, noise=NOISE, seed=1, coupling=0.0, stuck=None):
    key = json.dumps(figures, sort_keys=True)
    if key not in RECEIVERS:
        RECEIVERS[key] = Receiver(Blocks.from_dict(figures))
    return RECEIVERS[key].stream(PATTERN, noise_rms=noise, seed=seed, offsets=offsets, coupling=coupling,
                                 stuck=stuck)


async def train_from_reset(driver, mode, settings=0):
    await driver.reset()
    await driver.run(2)
    return await driver.train(mode, settings=settings)


async def check_errors(case, driver):
    """Bit errors over CHECK_WORDS words at the codes found."""
    driver.count_errors = True
    driver.bits_compared = 0
    driver.bit_errors = 0
    await driver.run(CHECK_WORDS)
    driver.count_errors = False
    case.figures["bits_compared"] = driver.bits_compared
    case.figures["bit_errors"] = driver.bit_errors
    case.expect(driver.bit_errors == 0, f"{driver.bit_errors} bit errors at the codes found")


async def check_registers(case, driver):
    """STATUS and both CODES registers, read through the host port, against the outputs."""
    state = driver.state
    status = await driver.read(STATUS)
    link = await driver.read(CODES_LINK)
    offset = await driver.read(CODES_OFFSET)
    expected_status = (state["busy"] | state["done"] << 1 | state["offset_fail"] << 2 | state["ctle_fail"] << 3
                       | state["lms_fail"] << 4 | state["timeout"] << 5 | state["best_score"] << 16)
    case.expect(status == expected_status, f"STATUS reads {status:#x}, outputs give {expected_status:#x}")
    case.expect(link == state["ctle"] | state["tap"] << 8 | state["thr"] << 16,
                f"CODES_LINK reads {link:#x}")
    case.expect(offset == state["ofs_even"] | state["ofs_odd"] << 8 | state["ofs_err"] << 16,
                f"CODES_OFFSET reads {offset:#x}")


async def full_case(dut, case, channel, figures, offsets):
    stream = stream_for(figures, offsets)
    driver = WordDriver(dut, stream)
    end = await train_from_reset(driver, channel)
    case.training(driver, end)
    check_clean(case, driver, channel)
    if case.expect(driver.trimmed is not None, "no trim codes before the front-end correction"):
        check_trim(case, driver, trim_targets(stream.receiver.blocks, offsets), 1, driver.trimmed)
    check_residual(case, driver, stream.receiver.blocks, offsets)
    check_taps(case, driver, stream)
    case.expect(case.figures.get("train_us", TRAINING_LIMIT_US + 1) <= TRAINING_LIMIT_US,
                f"training took {case.figures.get('train_us')} us")
    await check_registers(case, driver)
    await check_errors(case, driver)
    return driver


# ----------------------------------------------------------------------------
# Training on both channels, and a restart with a mode change
# ----------------------------------------------------------------------------

@bench_case("short")
async def short(dut, case):
    await full_case(dut, case, "short", synthetic_blocks("short"), MISMATCH)


@bench_case("long", "restart")
async def long_then_restart(dut, case, restart):
    driver = await full_case(dut, case, "long", all_codes("long"), MISMATCH)
    from_reset = {name: driver.state[name] for name in ("ofs_even", "ofs_odd", "ofs_err")}

    # Long to short, then back to long, with no reset between
    for mode in ("short", "long"):
        begun = driver.cycle
        end = await driver.train(mode)
        started = driver.started
        restart.expect(started["tap"] == 0 and started["thr"] == 32 and started["zero"],
                       f"the {mode} start left tap {started['tap']} and threshold {started['thr']} for the trim")
        for step, cycles in driver.step_cycles.items():
            restart.figures[f"{mode}_{step}_cycles"] = cycles
        if check_clean(restart, driver, mode):
            restart.figures[f"{mode}_train_cycles"] = end - begun
            restart.figures[f"{mode}_train_us"] = round((end - begun) / WORD_CLOCK_HZ * 1e6, 3)
    for name, code in from_reset.items():
        restart.expect(abs(driver.state[name] - code) <= 1,
                       f"{name} {driver.state[name]} after the restarts, {code} from reset")
    restart.summary = {"codes": driver.result()["codes"], "flags": driver.result()["flags"]}


@bench_case("short_frontend_offset")
async def short_frontend_offset(dut, case):
    driver = await full_case(dut, case, "short", synthetic_blocks("short"), dict(MISMATCH, frontend=8e-3))
    case.figures["codes_scored_zero"] = sum(1 for rank in driver.ranks if rank["score"] == 0)


@bench_case("long_frontend_offset")
async def long_frontend_offset(dut, case):
    driver = await full_case(dut, case, "long", synthetic_blocks("long"), dict(MISMATCH, frontend=-12e-3))
    case.figures["codes_scored_zero"] = sum(1 for rank in driver.ranks if rank["score"] == 0)


@bench_case("long_small_h1")
async def long_small_h1(dut, case):
    # A tap step of 32 x 1.86 mV is more than twice the long route's largest
    # first post-cursor (about 24 mV at code 48), so the right tap is code 0
    # at every code, which the tap targets confirm.
    driver = await full_case(dut, case, "long", scaled(synthetic_blocks("long"), "summer", "tap_v", 32), MISMATCH)
    case.expect(case.figures["tap_targets_largest"] == 0, "h1 is not under half a tap step at every code")
    case.expect(driver.state["tap"] <= 1, f"tap {driver.state['tap']} with h1 under half a step")


# ----------------------------------------------------------------------------
# Failures that must end in a defined state
# ----------------------------------------------------------------------------

@bench_case("offset_beyond_range")
async def offset_beyond_range(dut, case):
    offsets = dict(MISMATCH, even=100e-3)
    driver = WordDriver(dut, stream_for(all_codes("long"), offsets))
    end = await train_from_reset(driver, "long")
    case.training(driver, end)
    flags = driver.result()["flags"]
    case.expect(flags["offset_fail"], "offset_fail is clear with the even slicer 100 mV off")
    case.expect(flags["done"] and not flags["busy"], "no defined end")
    for flag in ("ctle_fail", "lms_fail", "timeout"):
        case.expect(not flags[flag], f"{flag} is set")
    case.expect(driver.state["ofs_even"] in (0, 63), f"ofs_even ends at {driver.state['ofs_even']}, not at an end")
    case.expect(driver.step_cycles["ctle"] == 0, "the CTLE search ran after a failed trim")
    case.expect(not driver.state["zero"], "zero is still asserted")
    await check_registers(case, driver)


@bench_case("closed_eye")
async def closed_eye(dut, case):
    # A summer gain of a tenth leaves every long-route code under 9 mV of
    # data level, below the 10 mV floor.
    figures = scaled(synthetic_blocks("long"), "summer", "response", 0.1)
    figures = scaled(figures, "summer", "sweep_out_v", 0.1)
    driver = WordDriver(dut, stream_for(figures, MISMATCH))
    end = await train_from_reset(driver, "long")
    case.training(driver, end)
    flags = driver.result()["flags"]
    case.expect(flags["ctle_fail"], "ctle_fail is clear on a closed eye")
    case.expect(flags["done"] and not flags["busy"], "no defined end")
    for flag in ("offset_fail", "lms_fail", "timeout"):
        case.expect(not flags[flag], f"{flag} is set")
    case.expect(len(driver.ranks) == 8, f"{len(driver.ranks)} codes ranked, not 8")
    case.expect(driver.state["best_score"] < FLOOR_CODE, f"eye metric {driver.state['best_score']} passes the floor")
    case.expect(driver.step_cycles["final"] == 0, "the final LMS ran after a failed check")
    case.figures["metric_code"] = driver.state["best_score"]
    await check_registers(case, driver)


@bench_case("stall_timeout")
async def stall_timeout(dut, case):
    # The lanes are held at zero from the start of the CTLE search. No even
    # bit is then a one, so the first threshold step never counts its ones
    # and only the time-out can end the step.
    driver = WordDriver(dut, stream_for(all_codes("long"), MISMATCH))
    await driver.reset()
    await driver.run(2)
    await driver.write(CTRL, START | LONG)
    await driver.run_until(lambda state: state["step"] == 2, 2000)
    driver.feeder = lambda: 0
    await driver.run_until(lambda state: state["done"] and not state["busy"], 30000)
    end = driver.cycle
    case.training(driver, end)
    flags = driver.result()["flags"]
    case.expect(flags["timeout"], "timeout is clear after a stall")
    for flag in ("offset_fail", "ctle_fail", "lms_fail"):
        case.expect(not flags[flag], f"{flag} is set")
    case.expect(driver.step_cycles["ctle"] == CTLE_TIME_OUT,
                f"the CTLE step lasted {driver.step_cycles['ctle']} cycles, not {CTLE_TIME_OUT}")
    case.expect(not driver.state["zero"], "zero is still asserted")
    await check_registers(case, driver)


# ----------------------------------------------------------------------------
# Offset trim with noise off and on
# ----------------------------------------------------------------------------

async def trim_only(dut, stream):
    """Reset, start a long-mode training and run it to the end of the offset trim."""
    driver = WordDriver(dut, stream)
    await driver.reset()
    await driver.run(2)
    await driver.write(CTRL, START | LONG)
    await driver.run_until(lambda state: state["step"] == 1, 10)
    await driver.run_until(lambda state: state["step"] != 1, 2000)
    return driver


async def trim_case(dut, case, noise):
    offsets = {"even": 13.3e-3, "odd": -24.9e-3, "err": 5.1e-3}
    figures = all_codes("long")
    driver = await trim_only(dut, stream_for(figures, offsets, noise=noise))
    case.training(driver, None)
    case.figures = {"trim_cycles": driver.step_cycles["trim"]}
    case.expect(not driver.state["offset_fail"], "offset_fail is set")
    check_trim(case, driver, trim_targets(Blocks.from_dict(figures), offsets), 0 if noise == 0 else 1)


@bench_case("trim_noise_off")
async def trim_noise_off(dut, case):
    await trim_case(dut, case, 0.0)


@bench_case("trim_noise_on")
async def trim_noise_on(dut, case):
    await trim_case(dut, case, NOISE)


# ----------------------------------------------------------------------------
# Offset trim with partner coupling and with a stuck DAC
# ----------------------------------------------------------------------------
# The even data slicer and the error slicer share a summer output, so each
# one's balance moves with the other's last decision. Every seed places the
# planted offsets at a different fraction of a trim step, and each must trim
# with no flag.

PARTNER_SEEDS = 6


def seed_offsets(seed, step):
    fraction = (seed + 0.5) / PARTNER_SEEDS
    return {"even": (6 + fraction) * step, "odd": -(11 + fraction) * step, "err": (3 - fraction) * step}


async def partner_case(dut, case, coupling):
    figures = all_codes("long")
    blocks = Blocks.from_dict(figures)
    flagged = 0
    for seed in range(PARTNER_SEEDS):
        offsets = seed_offsets(seed, blocks.trim_balance(31) - blocks.trim_balance(32))
        driver = await trim_only(dut, stream_for(figures, offsets, seed=seed + 1, coupling=coupling))
        flagged += driver.state["offset_fail"]
        case.expect(not driver.state["offset_fail"], f"offset_fail is set on seed {seed + 1}")
        targets = trim_targets(blocks, offsets)
        for name, target in targets.items():
            case.expect(abs(driver.state[name] - target) <= 1,
                        f"seed {seed + 1}: {name} {driver.state[name]} is not within 1 of {target}")
    case.figures = {"seeds": PARTNER_SEEDS, "coupling_mv": 1e3 * coupling, "offset_fail_seeds": flagged}


@bench_case("trim_partner_small")
async def trim_partner_small(dut, case):
    await partner_case(dut, case, 0.4e-3)


@bench_case("trim_partner_large")
async def trim_partner_large(dut, case):
    await partner_case(dut, case, 1.0e-3)


async def stuck_case(dut, case, offsets, stuck):
    driver = await trim_only(dut, stream_for(all_codes("long"), offsets, stuck=stuck))
    await driver.run_until(lambda state: state["done"] and not state["busy"], driver.cycle + 10)
    flags = driver.result()["flags"]
    case.expect(flags["offset_fail"], f"offset_fail is clear with the {', '.join(stuck)} DAC stuck")
    for flag in ("ctle_fail", "lms_fail", "timeout"):
        case.expect(not flags[flag], f"{flag} is set")
    case.expect(driver.step_cycles["ctle"] == 0, "the CTLE search ran after a failed trim")
    case.figures = {"trim_cycles": driver.step_cycles["trim"]}
    case.figures.update({name: driver.state[name] for name in OFFSET_NAMES})


@bench_case("trim_stuck_dac")
async def trim_stuck_dac(dut, case):
    # The odd slicer's DAC stays at mid-scale while its offset needs about
    # 13 codes, so its search runs to an end.
    await stuck_case(dut, case, MISMATCH, {"odd": 32})


@bench_case("trim_stuck_balanced")
async def trim_stuck_balanced(dut, case):
    # The even slicer balances at its stuck code, so every count reads about
    # one half and the search ends on a code inside the range; only the
    # bracket's spread of one half can fail it.
    blocks = Blocks.from_dict(all_codes("long"))
    offsets = dict(MISMATCH, even=-blocks.trim_balance(32))
    await stuck_case(dut, case, offsets, {"even": 32})


# ----------------------------------------------------------------------------
# PRBS checker
# ----------------------------------------------------------------------------

@bench_case("prbs_errors")
async def prbs_errors(dut, case):
    # Word index and the bits flipped in it, seven bits in all
    planted = {40: [3], 55: [0, 9], 70: [15], 100: [5, 6, 7]}
    driver = WordDriver(dut, None)
    count = [0]

    def feed():
        index = count[0]
        count[0] += 1
        start = (16 * index) % (len(PATTERN) - 16)
        word = pack(PATTERN[start:start + 16])
        for bit in planted.get(index, []):
            word ^= 1 << bit
        return (word & 0xFF) | (word >> 8) << 12

    await driver.reset()
    await driver.run(2)
    await driver.write(CTRL, PRBS_ENABLE)
    count[0] = 0
    driver.feeder = feed
    await driver.run(30)
    before = await driver.read(PRBS)
    case.expect(before == 1 << 16, f"PRBS reads {before:#x} before the planted errors, not locked with no errors")
    await driver.run(120)
    after = await driver.read(PRBS)
    total = sum(len(bits) for bits in planted.values())
    case.figures["planted_errors"] = total
    case.figures["counted_errors"] = after & 0xFFFF
    case.expect(after >> 16 & 1, "lock lost after isolated errors")
    case.expect(after & 0xFFFF == total, f"{after & 0xFFFF} errors counted, {total} planted")
    await driver.write(CTRL, 0)
    await driver.run(2)
    cleared = await driver.read(PRBS)
    case.expect(cleared == 0, f"PRBS reads {cleared:#x} after the checker is disabled")


# ----------------------------------------------------------------------------
# Host override of the codes
# ----------------------------------------------------------------------------

@bench_case("override")
async def override(dut, case):
    driver = WordDriver(dut, None)
    link = {"ctle": 50, "tap": 7, "thr": 44}
    offset = {"ofs_even": 30, "ofs_odd": 33, "ofs_err": 29}

    def word(codes):
        return sum(value << 8 * index for index, value in enumerate(codes.values()))

    def matches(codes):
        return all(driver.state[name] == value for name, value in codes.items())

    await driver.reset()
    await driver.run(2)

    # Ignored without override
    await driver.write(CODES_LINK, word(link))
    await driver.run(3)
    case.expect(not matches(link), "CODES_LINK was taken without override")

    # Taken under override
    await driver.write(CTRL, OVERRIDE | LONG)
    await driver.write(CODES_LINK, word(link))
    await driver.write(CODES_OFFSET, word(offset))
    await driver.run(3)
    case.expect(matches(link) and matches(offset), "codes written under override are not on the outputs")
    case.expect(await driver.read(CODES_LINK) == word(link), "CODES_LINK does not read back")
    case.expect(await driver.read(CODES_OFFSET) == word(offset), "CODES_OFFSET does not read back")

    # A start under override trims at tap 0 and threshold 32 and loads the
    # host's codes at the trim's end. The lanes are held at zero, so the trim
    # ends at a code end and fails.
    driver.feeder = lambda: 0
    end = await driver.train("long", settings=OVERRIDE)
    case.training(driver, end - driver.started_cycle)
    case.expect(driver.started["tap"] == 0 and driver.started["thr"] == 32,
                f"the trim under override started at tap {driver.started['tap']}, threshold {driver.started['thr']}")
    case.expect(driver.state["offset_fail"] and driver.state["done"], "no offset_fail with the lanes at zero")
    case.expect(driver.state["tap"] == link["tap"] and driver.state["thr"] == link["thr"],
                f"the host's tap and threshold were not loaded at the trim's end ({driver.state['tap']}, "
                f"{driver.state['thr']})")

    # Ignored while busy
    await driver.write(CTRL, START | OVERRIDE | LONG)
    await driver.run_until(lambda state: state["busy"], driver.cycle + 8)
    await driver.write(CODES_LINK, word({"ctle": 51, "tap": 9, "thr": 40}))
    await driver.run_until(lambda state: state["done"] and not state["busy"], driver.cycle + 2000)
    case.expect(driver.state["tap"] == link["tap"] and driver.state["thr"] == link["thr"]
                and driver.state["ctle"] == 48, "CODES_LINK was taken while busy")


@bench_case("override_live")
async def override_live(dut, case):
    # Host codes of tap 4 and threshold 36 on live data. The trim must not see
    # them: at threshold 36 the error slicer's trim would absorb four
    # threshold steps and the front-end step would move the data slicers.
    figures = all_codes("long")
    stream = stream_for(figures, MISMATCH)
    blocks = stream.receiver.blocks
    driver = WordDriver(dut, stream)
    await driver.reset()
    await driver.run(2)
    await driver.write(CTRL, OVERRIDE | LONG)
    await driver.write(CODES_LINK, 48 | 4 << 8 | 36 << 16)
    await driver.run(3)
    end = await driver.train("long", settings=OVERRIDE)
    case.training(driver, end - driver.started_cycle)
    check_clean(case, driver, "long")
    case.expect(driver.started["tap"] == 0 and driver.started["thr"] == 32,
                f"the trim started at tap {driver.started['tap']}, threshold {driver.started['thr']}")
    first_lms = next((row for row in driver.trace if row[0] >= driver.started_cycle and row[2:4] == [4, 36]), None)
    case.expect(first_lms is not None, "the host's tap 4 and threshold 36 never reached the lanes")

    # Residual of each slicer at its trimmed code, against one trim step
    trim_step = blocks.trim_balance(31) - blocks.trim_balance(32)
    if case.expect(driver.trimmed is not None, "no trim codes before the front-end correction"):
        residual = {"even": blocks.trim_balance(driver.trimmed["ofs_even"]) + MISMATCH["even"],
                    "odd": blocks.trim_balance(driver.trimmed["ofs_odd"]) + MISMATCH["odd"],
                    "err": blocks.error_balance(32, driver.trimmed["ofs_err"]) + MISMATCH["err"]}
        for name, value in residual.items():
            case.figures[f"trim_residual_{name}_mv"] = round(1e3 * value, 2)
            case.expect(abs(value) <= trim_step,
                        f"{name} slicer {1e3 * value:.2f} mV off after the trim, one step is {1e3 * trim_step:.2f} mV")
    check_residual(case, driver, blocks, MISMATCH)
    await check_errors(case, driver)


# ----------------------------------------------------------------------------
# One training from reset, for the training runner
# ----------------------------------------------------------------------------

@cocotb.test(skip=os.environ.get("LOGIC_SETTINGS") in (None, "{}"))
async def training_run(dut):
    settings = json.loads(os.environ["LOGIC_SETTINGS"])
    entry = {"name": "training_run", "mode": settings["mode"]}
    try:
        with open(settings["figures"]) as handle:
            figures = json.load(handle)
        stream = stream_for(figures, settings["offsets"], settings["noise"], settings["seed"])
        driver = WordDriver(dut, stream)
        end = await train_from_reset(driver, settings["mode"])
        entry.update(driver.result(), end=end, trace=driver.trace)
    except Exception as error:
        entry["error"] = f"{type(error).__name__}: {error}"
        raise
    finally:
        record(entry)
