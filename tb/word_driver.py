# ----------------------------------------------------------------------------
# word_driver.py    closes the training loops around the model
# ----------------------------------------------------------------------------

from cocotb.triggers import RisingEdge

WORD_CLOCK_HZ = 750e6

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CTRL = 0
STATUS = 1
CODES_LINK = 2
CODES_OFFSET = 3
PRBS = 4

START = 1 << 0
LONG = 1 << 1
PRBS_ENABLE = 1 << 2
OVERRIDE = 1 << 3

STEPS = {1: "trim", 2: "ctle", 3: "final", 4: "frontend"}
FLAGS = ("offset_fail", "ctle_fail", "lms_fail", "timeout")
CODE_NAMES = ("ctle", "tap", "thr", "ofs_even", "ofs_odd", "ofs_err")

# ----------------------------------------------------------------------------
# Harness probe
# ----------------------------------------------------------------------------
# Field, first bit and width, as logic_harness.sv packs them.

PROBE = (
    ("ctle", 0, 6), ("tap", 6, 6), ("thr", 12, 6),
    ("ofs_even", 18, 6), ("ofs_odd", 24, 6), ("ofs_err", 30, 6),
    ("zero", 36, 1), ("busy", 37, 1), ("done", 38, 1),
    ("offset_fail", 39, 1), ("ctle_fail", 40, 1), ("lms_fail", 41, 1), ("timeout", 42, 1),
    ("step", 43, 3), ("best_score", 46, 6), ("level", 52, 6), ("score", 58, 6), ("state", 64, 3),
)
CODE_MASK = (1 << 37) - 1
RANK_STATE = 4
ZERO_STATE = 6
OFFSET_NAMES = ("ofs_even", "ofs_odd", "ofs_err")


def decode(raw):
    return {name: (raw >> first) & ((1 << width) - 1) for name, first, width in PROBE}


def ones(value):
    return bin(value).count("1")


class WordDriver:
    """One word a clock: codes out of the RTL into the model, half-words back."""

    def __init__(self, dut, stream=None):
        self.dut = dut
        self.stream = stream
        self.edge = RisingEdge(dut.clk)
        self.cycle = 0
        self.state = decode(0)
        self.applied = None
        self.stale = False
        self.live = False
        self.started = None
        self.started_cycle = 0
        self.feeder = None
        self.step_cycles = {name: 0 for name in STEPS.values()}
        self.trace = []
        self.ranks = []
        self.trimmed = None
        self.count_errors = False
        self.bits_compared = 0
        self.bit_errors = 0

    # ------------------------------------------------------------------------
    # One word
    # ------------------------------------------------------------------------

    async def tick(self):
        await self.edge
        self.cycle += 1
        raw = int(self.dut.probe.value)
        state = decode(raw)
        self.state = state
        if state["step"] in STEPS:
            self.step_cycles[STEPS[state["step"]]] += 1
        if state["state"] == RANK_STATE and (not self.ranks or self.ranks[-1]["cycle"] != self.cycle - 1):
            self.ranks.append({"cycle": self.cycle, "ctle": state["ctle"], "tap": state["tap"],
                               "level": state["level"], "score": state["score"]})
        if state["state"] == ZERO_STATE:
            self.trimmed = {name: state[name] for name in OFFSET_NAMES}

        # The model takes codes from the first training on, because the reset
        # CTLE code lies outside the codes that the figures characterise.
        codes = raw & CODE_MASK
        if codes != self.applied:
            self.applied = codes
            self.stale = True
            self.trace.append([self.cycle] + [state[name] for name in CODE_NAMES])
        if state["busy"] and self.stream is not None:
            self.live = True
        if self.live and self.stale:
            self.stale = False
            self.stream.set_codes({name: state[name] for name in CODE_NAMES}, zero=bool(state["zero"]))

        if self.feeder is not None:
            feed = self.feeder()
        elif self.live:
            first, first_err, first_sent = self.stream.half_word()
            second, second_err, second_sent = self.stream.half_word()
            if self.count_errors:
                self.bits_compared += 16
                self.bit_errors += ones(first ^ first_sent) + ones(second ^ second_sent)
            feed = first | first_err << 8 | second << 12 | second_err << 20
        else:
            feed = 0
        self.dut.feed.value = feed

    async def run(self, words):
        for _ in range(words):
            await self.tick()

    async def run_until(self, condition, limit):
        while not condition(self.state):
            if self.cycle >= limit:
                raise TimeoutError(f"no end after {limit} word cycles")
            await self.tick()

    # ------------------------------------------------------------------------
    # Reset and host port
    # ------------------------------------------------------------------------
    # Cycles count from reset release, so a training time includes the
    # host's own write of CTRL.

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.feed.value = 0
        for _ in range(4):
            await self.edge
        dut.rst_n.value = 1
        self.cycle = 0
        self.step_cycles = {name: 0 for name in STEPS.values()}
        self.trace = []
        self.ranks = []
        self.trimmed = None

    async def write(self, address, data):
        dut = self.dut
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await self.tick()
        dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_address.value = address
        await self.tick()
        await self.tick()
        return int(self.dut.reg_read_data.value)

    async def train(self, mode, limit=40000, settings=0):
        """Start one training and run it to its end; the cycle of the end is returned."""
        self.step_cycles = {name: 0 for name in STEPS.values()}
        self.ranks = []
        self.trimmed = None
        begun = self.cycle
        self.started_cycle = begun
        await self.write(CTRL, START | (LONG if mode == "long" else 0) | settings)
        await self.run_until(lambda state: state["busy"], begun + 8)
        self.started = dict(self.state)
        await self.run_until(lambda state: state["done"] and not state["busy"], begun + limit)
        return self.cycle

    def result(self):
        state = self.state
        return {
            "codes": {name: state[name] for name in CODE_NAMES},
            "flags": {name: state[name] for name in ("busy", "done") + FLAGS},
            "metric": state["best_score"],
            "cycles": dict(self.step_cycles),
            "ranks": list(self.ranks),
        }


def trim_targets(blocks, offsets):
    """Codes that the trim should find: the highest code whose balance point is at or above zero."""
    planted = {name: offsets.get(name, 0.0) for name in ("even", "odd", "err")}
    balance = {
        "ofs_even": lambda code: blocks.trim_balance(code) + planted["even"],
        "ofs_odd": lambda code: blocks.trim_balance(code) + planted["odd"],
        "ofs_err": lambda code: blocks.error_balance(32, code) + planted["err"],
    }
    return {name: max([code for code in range(64) if rule(code) >= 0], default=0) for name, rule in balance.items()}


def residual_offsets(blocks, codes, offsets):
    """Offset of each data slicer at the summer output, in mV, after training: the front end's offset less
    the slicer's balance point (its trim and its own offset). Positive reads a one where the main path is at zero."""
    residual = {}
    for name in ("even", "odd"):
        code = codes.get(f"ofs_{name}") if isinstance(codes, dict) else None
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"no trim code ofs_{name} among the codes")
        balance = blocks.trim_balance(code) + offsets.get(name, 0.0)
        residual[name] = 1e3 * (offsets.get("frontend", 0.0) - balance)
    return residual


def prbs15(count, state=0x7FFF):
    """x^15 + x^14 + 1, first bit first, as the lane bench sends it."""
    bits = []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(new)
    return bits


def pack(bits):
    value = 0
    for position, bit in enumerate(bits):
        value |= int(bit) << position
    return value
