# ----------------------------------------------------------------------------
# corner.py    block runs and training at one corner, for the benches
# ----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

from benches import spice
from benches.characterise import MODE_CODES, characterise, gain_stage_lines, summer_lines  # noqa: F401

ROOT = spice.ROOT

# Gearbox flip-flops and the port's input buffer that drives both, as the
# routed logic maps them, from the kit's LVT standard cells
FLOPS        = ("DFFHQx4_ASAP7_75t_L", "DFFLQx4_ASAP7_75t_L")
PORT_BUFFER  = "BUFx2_ASAP7_75t_L"
PORT_LOAD    = "gearbox_port"
CELL_LIBRARY = "asap7/netlist/asap7sc7p5t_28_L.cdl"

# STATUS flags of a training that ended on a failed check or a stall
FAILURES = ("offset_fail", "ctle_fail", "lms_fail", "timeout")


class CornerError(RuntimeError):
    pass


class TrainingFlagged(CornerError):
    """A training that ended done with a failure flag, in a bench that needs a clean one."""

    def __init__(self, flags, codes):
        self.flags = {name: int(bool(flags[name])) for name in ("done",) + FAILURES}
        self.codes = dict(codes) if isinstance(codes, dict) else {}
        raised = ", ".join(name for name in FAILURES if self.flags[name])
        found = ", ".join(f"{name} {value}" for name, value in self.codes.items()) or "none"
        super().__init__(f"training ended with {raised} (codes {found})")

    def figures(self):
        """The STATUS flags and the codes the training left, one figure a line."""
        return ([f"flag_{name} = {value}" for name, value in self.flags.items()]
                + [f"code_{name} = {value}" for name, value in self.codes.items()])


# ----------------------------------------------------------------------------
# Gearbox flops
# ----------------------------------------------------------------------------

def flop_cells(folder, names=FLOPS, library=None):
    """The gearbox's flip-flops as subcircuits from the kit's transistor netlist.

    The kit writes its devices as M instances with a fin width. The OSDI BSIM-CMG model takes N instances and
    counts fins, so each device is renamed with a leading N and its w is dropped. The kit's netlist carries no
    junction areas and no wire loads, so each device gets the junction areas that the project's own cells give
    (from nfin), and every net of the cell, its ports but the supplies included, the wire load of a local net.
    """
    library = Path(library or spice.PDK_ROOT / CELL_LIBRARY)
    if not library.exists():
        raise CornerError(f"no standard-cell netlist at {library}")
    text = library.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text)
        if not match:
            raise CornerError(f"{library.name} holds no cell {name}")
        lines = []
        nets = []
        for line in match.group(0).splitlines():
            if re.match(r"(?i)^m\S+\s", line):
                fins = re.search(r"(?i)\bnfin=(\d+)", line)
                if not fins:
                    raise CornerError(f"a device of {name} gives no fin count: {line.strip()}")
                count = int(fins.group(1))
                line = "N" + re.sub(r"(?i)\s+w=\S+", "", line) + junctions(count)
                nets += line.split()[1:5]
            elif line.lower().startswith(".ends"):
                for index, net in enumerate(dict.fromkeys(nets)):
                    if net.upper() not in ("VDD", "VSS"):
                        lines.append(f"Cw{index} {net} VSS {{cwire*cscale}}")
            lines.append(line)
        devices = sum(1 for line in lines if line.startswith("N"))
        if devices == 0:
            raise CornerError(f"cell {name} holds no transistor")
        found.append("\n".join(lines))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "flops.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def flop_inputs(folder, names=FLOPS, library=None):
    """The load of a lane output on the logic, as the routed logic connects it: the port's input buffer, whole,
    driving the input stage of each gearbox flip-flop. The subcircuit PORT_LOAD has the pins CLK D VDD VSS, with D
    the lane output, and so has each flop's input stage, NAME_input, with D the buffer's output.

    The input stage keeps, from flop_cells, the devices whose gate is D or CLK and the inverter that the clock's
    first inverter drives, with their nets' wire loads. A whole flop costs the lane as much as its analog part
    does, and the buffer's output sees only these gates.
    """
    whole = flop_cells(folder, tuple(names) + (PORT_BUFFER,), library).read_text()
    buffer = re.search(rf"(?msi)^\.subckt\s+{PORT_BUFFER}\s+(.*?)$.*?^\.ends", whole)
    if not buffer or buffer.group(1).split() != ["A", "VDD", "VSS", "Y"]:
        raise CornerError(f"{PORT_BUFFER} does not have the pins A VDD VSS Y")
    found = [buffer.group(0)]
    port = [f".subckt {PORT_LOAD} CLK D VDD VSS", f"xbuffer D VDD VSS DB {PORT_BUFFER}"]
    for index, name in enumerate(names):
        match = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", whole)
        if not match or match.group(1).split() not in (["CLK", "D", "Q", "VDD", "VSS"], ["CLK", "D", "QN", "VDD", "VSS"]):
            raise CornerError(f"{name} does not have the pins CLK D Q VDD VSS")
        devices = [line.split() for line in match.group(2).splitlines() if line.startswith("N")]
        inverted = {words[1] for words in devices if words[2] == "CLK"}
        kept = [words for words in devices
                if words[2] in ("D", "CLK") or words[2] in inverted and words[3] in ("VDD", "VSS")]
        if not any(words[2] == "D" for words in kept) or not any(words[2] == "CLK" for words in kept):
            raise CornerError(f"{name} has no device on D or on CLK")
        nets = dict.fromkeys(net for words in kept for net in words[1:4] if net not in ("VDD", "VSS"))
        lines = [f".subckt {name}_input CLK D VDD VSS", *(" ".join(words) for words in kept)]
        lines += [f"Cw{number} {net} VSS {{cwire*cscale}}" for number, net in enumerate(nets)]
        found.append("\n".join(lines + [".ends"]))
        port.append(f"xflop{index} CLK DB VDD VSS {name}_input")
    found.append("\n".join(port + [".ends"]))
    path = Path(folder) / "flop_inputs.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def junctions(fins):
    """Source and drain junction areas and perimeters of a device of this many fins, as the project's cells give."""
    area = f"{{1.1e-15*{fins}}}"
    perimeter = f"{{88e-9+27e-9*{fins}}}"
    return f" asej={area} adej={area} psej={perimeter} pdej={perimeter}"


# ----------------------------------------------------------------------------
# Block runs and training
# ----------------------------------------------------------------------------

def block_figures(channel, folder, header, cells, corner, vdd):
    """Block runs of this corner, written beside the bench's other files and read back by nothing else."""
    folder = Path(folder)
    figures = characterise(channel=channel, codes=MODE_CODES[channel], folder=folder / "blocks", header=header,
                           cells=cells, corner=corner, vdd=vdd)
    path = folder / "blocks.json"
    path.write_text(json.dumps(figures))
    notes = json.loads((folder / "blocks" / "runs.json").read_text())
    print("\n".join(summer_lines(notes) + gain_stage_lines(notes)))
    return figures, path


def own_runs(channel, folder, header, cells, corner, vdd, allow_flags=False):
    """Block runs and training of one corner and channel mode in this bench's own folder, read by nothing else."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    figures, path = block_figures(channel, folder, header, cells, corner, vdd)
    runs = json.loads((Path(folder) / "blocks" / "runs.json").read_text())["cpu_s"]
    print(f"own_block_runs = {len(runs)}")
    print(f"own_block_runs_cpu_s = {sum(runs.values()):.1f}")
    trained = train(path, channel, folder)
    print(f"own_training_cycles = {trained.get('cycles')}")
    check_flags(trained, folder, allow_flags)
    return figures, path, trained


def check_flags(trained, place, allow_flags):
    """A training must carry every STATUS flag, and ends with no failure flag unless allow_flags is set."""
    flags = trained.get("flags") if isinstance(trained, dict) else None
    if not isinstance(flags, dict) or any(name not in flags for name in ("done", "busy") + FAILURES):
        raise CornerError(f"the training in {place} holds no full set of STATUS flags")
    if any(flags[name] for name in FAILURES) and not allow_flags:
        raise TrainingFlagged(flags, trained.get("codes"))


def train(figures_path, channel, folder):
    """One training from reset of the RTL in Icarus against the model of these block figures.

    A run that ends done, failure flags or not, is returned as it ended. One that could not run, never reached
    done, or ended still busy raises CornerError.
    """
    from tb import train as training

    # tb/train.py imports the harness's simulate module by its own name, so
    # its errors are caught through it
    try:
        result = training.train(figures_path, channel, Path(folder) / "train")
    except (training.TrainingError, training.simulate.SimulationError, OSError, ValueError) as error:
        raise CornerError(f"training could not run: {error}") from error
    flags = result.get("flags")
    if not isinstance(flags, dict):
        raise CornerError("the training returned no STATUS flags")
    if not flags.get("done") or flags.get("busy"):
        raised = [name for name, value in flags.items() if value and name not in ("busy", "done")]
        raise CornerError(f"training never reached done ({', '.join(raised) or 'no flag'}); codes {result['codes']}")
    return result
