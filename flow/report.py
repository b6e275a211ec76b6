#!/usr/bin/env python3
# ------------------------------------------------------------------------
# report.py  violations and corner slacks of the rowsieve_bist flow
# ------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/rowsieve_bist/base")
ROUTE_LOG = Path("logs") / STAGE / "5_2_route.log"
DRC_REPORT = Path("reports") / STAGE / "5_route_drc.rpt"

CORNERS = {
    "slow_hot":  "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast":      "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# each row takes the worst of its corners
ROWS = {
    "slow": ["slow_hot", "slow_cold"],
    "fast": ["fast"],
}
CHECKS = {
    "setup": ("max", "max_delay/setup"),
    "hold":  ("min", "min_delay/hold"),
}

NUMBER = r"-?\d+(?:\.\d+)?"
ENDPOINT = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e3:
        raise ReportError(f"{where}: {text} is no timed slack")
    return value


# ------------------------------------------------------------------------
# flow and routing
# ------------------------------------------------------------------------

def check_flow(work):
    status = read(work / "flow_status").strip()
    if status != "0":
        raise ReportError(f"the flow failed with make status '{status}', see {work / 'flow.log'}")


def routing_violations(work):
    log = read(work / ROUTE_LOG)
    done = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ReportError(f"{ROUTE_LOG}: detailed routing did not complete")

    # the router's last iteration, then the antenna check after it
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log[:done], re.M)
    if not counts:
        raise ReportError(f"{ROUTE_LOG}: no violation count from the detailed router")
    drc = int(counts[-1])

    antennas = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log[done:], re.M)
    if not antennas:
        raise ReportError(f"{ROUTE_LOG}: no antenna check after routing")

    listed = sum(1 for line in read(work / DRC_REPORT).splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != drc:
        raise ReportError(f"{DRC_REPORT} lists {listed} violations and the router's log {drc}")

    return drc + int(antennas[-1])


# ------------------------------------------------------------------------
# corner timing
# ------------------------------------------------------------------------

def sections(text, where):
    header, found, name = [], {}, None
    for line in text.splitlines():
        title = re.fullmatch(r"\[(\w+)\]", line.strip())
        if title:
            name = title.group(1)
            if name in found:
                raise ReportError(f"{where}: section [{name}] appears twice")
            found[name] = []
        elif name is None:
            header.append(line)
        else:
            found[name].append(line)
    if "end" not in found:
        raise ReportError(f"{where}: cut short, no [end]")
    return header, found


def worst_slack(lines, check, where):
    side, group = CHECKS[check]
    if not any(line.startswith(group) for line in lines):
        raise ReportError(f"{where}: [{check}] holds no {group} paths")

    stated = [line.split()[-1] for line in lines if line.startswith(f"worst slack {side} ")]
    if len(stated) != 1:
        raise ReportError(f"{where}: [{check}] needs one 'worst slack {side}' line, found {len(stated)}")
    stated = number(stated[0], f"{where} [{check}]")

    slacks = []
    for line in lines:
        if not line.rstrip().endswith(("(MET)", "(VIOLATED)")):
            continue
        match = ENDPOINT.match(line.strip())
        if not match:
            raise ReportError(f"{where}: [{check}] unreadable endpoint '{line.strip()}'")
        slacks.append(number(match.group(4), f"{where} [{check}] {match.group(1)}"))
    if not slacks:
        raise ReportError(f"{where}: [{check}] lists no endpoint")

    worst = min(slacks)
    if abs(worst - stated) > 1e-4:
        raise ReportError(f"{where}: [{check}] worst endpoint {worst} differs from the stated {stated}")
    return worst


def corner_slacks(work, corner):
    where = f"timing_{corner}.rpt"
    header, found = sections(read(work / where), where)

    fields = dict(line.split(" = ", 1) for line in header if " = " in line)
    if fields.get("corner") != corner:
        raise ReportError(f"{where}: written for corner '{fields.get('corner')}'")
    if Path(fields.get("liberty", "")).name != CORNERS[corner]:
        raise ReportError(f"{where}: timed with '{fields.get('liberty')}', not {CORNERS[corner]}")

    unconstrained = fields.get("unconstrained_endpoints", "")
    if not unconstrained.isdigit():
        raise ReportError(f"{where}: no count of unconstrained endpoints")
    if int(unconstrained):
        raise ReportError(f"{where}: {unconstrained} unconstrained endpoints")

    if "check_setup" not in found:
        raise ReportError(f"{where}: no [check_setup]")
    findings = [line for line in found["check_setup"] if line.strip()]
    if findings:
        unconstrained = [line for line in findings if "unconstrained endpoint" in line]
        label = "unconstrained endpoints" if unconstrained else "constraint problems"
        raise ReportError(f"{where}: {label}:\n    " + "\n    ".join(findings))

    slacks = {}
    for check in CHECKS:
        if check not in found:
            raise ReportError(f"{where}: no [{check}]")
        slacks[check] = worst_slack(found[check], check, where)
    return slacks


# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------

def figures(work):
    results, errors = {}, []

    def attempt(step, *arguments):
        try:
            return step(*arguments)
        except ReportError as error:
            errors.append(str(error))

    attempt(check_flow, work)
    results["violations"] = attempt(routing_violations, work)
    corners = {corner: attempt(corner_slacks, work, corner) for corner in CORNERS}

    if errors:
        raise ReportError("\n".join(errors))

    for row, names in ROWS.items():
        for check in CHECKS:
            results[f"{row}_{check}_slack_ns"] = min(corners[name][check] for name in names)
    for row, names in ROWS.items():
        if len(names) > 1:
            for name in names:
                for check in CHECKS:
                    results[f"{name}_{check}_slack_ns"] = corners[name][check]
    return results


def main(arguments):
    work = Path(arguments[0]) if arguments else Path(__file__).resolve().parent.parent / "build" / "flow"
    try:
        results = figures(work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if isinstance(value, float):
            value = f"{value + 0.0:.4f}"
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
