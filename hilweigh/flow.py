# =============================================================================
# flow.py -- figures of the routed sequencer from the flow's reports
# =============================================================================

import json
import re

from .ngspice import SimulationError


class FlowError(SimulationError):
    """A flow step or report that did not give its figure."""


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_violations(log, report):
    """Violations left by detailed routing: the route log's last count, which the DRC report must list."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    if "Design has unrouted nets" in log:
        raise FlowError("the route log reports unrouted nets")
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if listed != int(counts[-1]):
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def antenna_violations(log):
    """Net and pin violations of check_antennas; the figure is the larger."""
    found = {}
    for kind in ("net", "pin"):
        counts = re.findall(rf"Found (\d+) {kind} violations\.", log)
        if len(counts) != 1:
            raise FlowError(f"{len(counts)} antenna {kind} counts in the log, one expected")
        found[kind] = int(counts[0])
    return max(found.values())


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def worst_slacks(log):
    """Setup and hold slack (ns) of one corner, from report_worst_slack."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
        if len(found) != 1:
            raise FlowError(f"{len(found)} worst {side} slacks in the log, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {side} slack {found[0]!r} is not a number") from None
        if abs(value) > 1e3:
            raise FlowError(f"worst {side} slack {found[0]}: no constrained path")
        slacks.append(value)
    return tuple(slacks)


def worst_of(slacks, libraries):
    """Worst setup and worst hold slack over libraries, each judged alone."""
    missing = [library for library in libraries if library not in slacks]
    if missing or not libraries:
        raise FlowError(f"no slack at {', '.join(missing) or 'any library'}")
    return min(slacks[library][0] for library in libraries), min(slacks[library][1] for library in libraries)


def setup_warnings(log):
    """What check_setup found: missing delays, unconstrained endpoints, loops, clocks."""
    return re.findall(r"(?m)^Warning: There (?:is|are) \d+ .*$", log)


def valid_to_dac(report, ports=None):
    """Longest delay (ns) from the valid edge to a DAC control port, from report_checks -format json.

    Every port in ports must have its path in the report.
    """
    try:
        checks = json.loads(report)["checks"]
        delays = {}
        for check in checks:
            if check["source_clock"] != "valid" or check["source_clock_edge"] != "rise":
                raise FlowError(f"path to {check['endpoint']} starts from {check['source_clock']}, not valid")
            edge = check["source_clock_path"][0]["arrival"]
            delay = (check["data_arrival_time"] - edge) * 1e9
            delays[check["endpoint"]] = max(delay, delays.get(check["endpoint"], delay))
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise FlowError(f"unreadable timing report ({error})") from None
    if not delays:
        raise FlowError("no path from valid to the DAC controls")
    missing = sorted(set(ports or ()) - set(delays))
    if missing:
        raise FlowError(f"no path from valid to {', '.join(missing)}")
    return max(delays.values())


# -----------------------------------------------------------------------------
# Power and cells
# -----------------------------------------------------------------------------

def total_power(log):
    """Total power (W) from report_power."""
    found = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", log)
    if len(found) != 1:
        raise FlowError(f"{len(found)} power totals in the log, one expected")
    try:
        internal, switching, leakage, total = map(float, found[0])
    except ValueError:
        raise FlowError(f"unreadable power total {found[0]}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power total {total} does not add up or is not positive")
    return total


def cell_count(netlist):
    """Standard cells of the routed netlist, which leaves out fill, tap and decap cells."""
    cells = re.findall(r"(?m)^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", netlist)
    if not cells:
        raise FlowError("the netlist holds no standard cell")
    return len(cells)
