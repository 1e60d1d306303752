#!/usr/bin/env python3
"""Hold buffers, slacks, core area and utilisation of routed block runs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

HOLD_LOGS = ("4_1_cts.log", "5_1_grt.log")
INSERTED = re.compile(r"\[INFO RSZ-0032\] Inserted (\d+) hold buffers")
METRICS = {
    "setup_slack": "finish__timing__setup__ws",
    "hold_slack": "finish__timing__hold__ws",
    "core_area": "finish__design__core__area",
    "utilisation": "finish__design__instance__utilization",
}


class ReportError(Exception):
    pass


def find_log_dir(work_home):
    """The one logs/PLATFORM/DESIGN/VARIANT folder of a run that has a final report."""
    work_home = Path(work_home)
    found = sorted(work_home.glob("logs/*/*/*/6_report.json"))
    if not found:
        raise ReportError(f"{work_home}: no logs/*/*/*/6_report.json, the flow has not finished")
    if len(found) > 1:
        names = ", ".join(str(path.parent) for path in found)
        raise ReportError(f"{work_home}: more than one finished run ({names})")
    return found[0].parent


def read_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no metrics object")
    figures = {}
    for name, key in METRICS.items():
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path} has no number for {key}")
        figures[name] = float(value)
    return figures


def count_hold_buffers(log_dir):
    """Hold buffers inserted by repair_timing, summed over the CTS and global-route logs."""
    total = 0
    for name in HOLD_LOGS:
        path = Path(log_dir) / name
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise ReportError(f"cannot read {path}: {error.strerror}") from None
        if "repair_timing" not in text:
            raise ReportError(f"{path} has no repair_timing run")
        total += sum(int(count) for count in INSERTED.findall(text))
    return total


def block_figures(work_home):
    log_dir = find_log_dir(work_home)
    figures = read_metrics(log_dir / "6_report.json")
    figures["hold_buffers"] = count_hold_buffers(log_dir)
    figures["design"] = log_dir.parent.name
    figures["log_dir"] = str(log_dir)
    return figures


def format_table(rows):
    header = ("design", "hold buffers", "setup WS (ns)", "hold WS (ns)", "core area (um2)", "utilisation")
    lines = [f"{header[0]:<16}{header[1]:>14}{header[2]:>15}{header[3]:>14}{header[4]:>17}{header[5]:>13}"]
    for row in rows:
        lines.append(
            f"{row['design']:<16}{row['hold_buffers']:>14d}{row['setup_slack']:>15.3f}"
            f"{row['hold_slack']:>14.3f}{row['core_area']:>17.1f}{row['utilisation']:>13.1%}"
        )
    lines.append("")
    lines.append(f"Slacks, area and utilisation from 6_report.json, hold buffers from {' and '.join(HOLD_LOGS)}, in:")
    lines.extend(f"  {row['log_dir']}" for row in rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work_homes", nargs="+", metavar="WORK_HOME", help="run folder of one flow run")
    args = parser.parse_args(argv)
    try:
        rows = [block_figures(work_home) for work_home in args.work_homes]
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
