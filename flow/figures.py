# ----------------------------------------------------------------------------
# figures.py    figures of the routed logic from flow reports
# ----------------------------------------------------------------------------

import re
from pathlib import Path

PROCESS = {"slow": "_SS_", "fast": "_FF_"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}
DERATE = {"early": 0.95, "late": 1.05}


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def drc_violations(report, route_log):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    if "Complete detail routing" not in route_log:
        raise FigureError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FigureError("no violation count in the detailed routing log")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and entries == 0:
        raise FigureError("the DRC report holds no violation entries but is not empty")
    if entries != int(counts[-1]):
        raise FigureError(f"the DRC report lists {entries} violations, its log {counts[-1]}")
    return entries


# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

def antenna_violations(log):
    """Nets that break the antenna rule, from one check_antennas run."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FigureError(f"expected one antenna check, found {len(nets)} net and {len(pins)} pin counts")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FigureError(f"antenna counts disagree: {nets[0]} nets, {pins[0]} pins")
    return int(nets[0])


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def derate(sdc):
    """Early and late factors of a plain set_timing_derate, which must be at least 5% each way."""
    found = {}
    for line in re.findall(r"^\s*set_timing_derate\b(.*)$", sdc, re.MULTILINE):
        words = line.split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise FigureError(f"derate with a narrower scope: set_timing_derate{line}")
        found[words[0][1:]] = float(words[1])
    if set(found) != set(DERATE):
        raise FigureError("the SDC lacks an early or a late derate")
    if found["early"] > DERATE["early"] or found["late"] < DERATE["late"]:
        raise FigureError(f"derate {found} is less than 5%")
    return found


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def time_unit(log):
    units = re.findall(r"^\s*time 1(ps|ns)\s*$", log, re.MULTILINE)
    if len(units) != 1:
        raise FigureError("no single time unit in the timing log")
    return TIME_UNITS[units[0]]


def paths(log):
    """Path type and slack of each path report."""
    found = []
    for block in re.split(r"^Startpoint:", log, flags=re.MULTILINE)[1:]:
        kind = re.findall(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(kind) != 1 or len(slack) != 1:
            raise FigureError("a path report without one path type and one slack")
        value, status = float(slack[0][0]), slack[0][1]
        if (value < 0) != (status == "VIOLATED"):
            raise FigureError(f"slack {value} marked {status}")
        found.append((kind[0], value))
    return found


def corner_slacks(log, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if corner not in PROCESS:
        raise FigureError(f"unknown corner {corner}")
    if re.findall(r"^corner = (\S+)$", log, re.MULTILINE) != [corner]:
        raise FigureError(f"the timing log is not of the {corner} corner alone")
    if f"measured = {corner}" not in log:
        raise FigureError(f"the {corner} timing run did not finish")
    liberty = re.findall(r"^liberty = (\S+)$", log, re.MULTILINE)
    if not liberty or any(PROCESS[corner] not in Path(name).name for name in liberty):
        raise FigureError(f"the {corner} timing run did not read only {PROCESS[corner]} Liberty")

    scale = time_unit(log)
    found = paths(log)
    setup = [value for kind, value in found if kind == "max"]
    hold = [value for kind, value in found if kind == "min"]
    if not setup or not hold:
        raise FigureError(f"no setup or no hold path at the {corner} corner")
    return {"setup": min(setup) * scale, "hold": min(hold) * scale}


# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

def unannotated_loads(log):
    """Drivers left out of the SPEF, each with its load count; any with a load fails."""
    counts = re.findall(r"^Found (\d+) unannotated drivers\.$", log, re.MULTILINE)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", log, re.MULTILINE)
    if len(counts) != 1 or len(partial) != 1:
        raise FigureError("no single parasitic annotation report in the timing log")

    listing = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)Found \d+ partially", log, re.MULTILINE)
    if listing is None:
        raise FigureError("the parasitic annotation report does not list its drivers")
    drivers = listing.group(1).split()
    if len(drivers) != int(counts[0]) or len(set(drivers)) != len(drivers):
        raise FigureError(f"the annotation report counts {counts[0]} unannotated drivers and lists {len(drivers)}")
    if int(partial[0]) != 0:
        raise FigureError(f"{partial[0]} drivers have loads without parasitics")

    loads = {}
    for count, name in re.findall(r"^driver_loads = (\d+) (\S+)$", log, re.MULTILINE):
        if name in loads:
            raise FigureError(f"two load counts for {name}")
        loads[name] = int(count)
    if set(loads) != set(drivers):
        raise FigureError("the load counts do not match the unannotated drivers")

    driven = sorted(name for name, count in loads.items() if count > 0)
    if driven:
        raise FigureError(f"nets without parasitics would be timed as ideal wires: {len(driven)} with loads, "
                          f"first driven by {driven[0]}")
    return loads


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def size(log):
    cells = re.findall(r"^cells = (\d+)$", log, re.MULTILINE)
    area = re.findall(r"^core_area_um2 = (\d+(?:\.\d+)?)$", log, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise FigureError("no cell count or core area in the log")
    return int(cells[0]), float(area[0])
