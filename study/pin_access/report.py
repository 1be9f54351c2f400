# Pin-access time of the probe block

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

LOGS = Path("logs/ihp-sg13g2/pin_access/base")
REPORTS = Path("reports/ihp-sg13g2/pin_access/base")
STAGES = (("global routing", "5_1_grt.log"), ("detailed routing", "5_2_route.log"))
START = "[INFO DRT-0165] Start pin access."
END = "[INFO DRT-0166] Complete pin access."
TIME = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d), elapsed time = (\d+):(\d\d):(\d\d), memory = ")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."
COUNTS = {
    "unique": re.compile(r"#unique\s+instances\s+=\s+(\d+)"),
    "no_access": re.compile(r"#stdCellPinNoAp\s+=\s+(\d+)"),
}


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class PinAccess:
    line: int
    elapsed: int
    cpu: int
    unique: int
    no_access: int


def seconds(hours, minutes, secs, where):
    if int(minutes) > 59 or int(secs) > 59:
        raise ReportError(f"{where}: {hours}:{minutes}:{secs} is no time of day")
    return int(hours) * 3600 + int(minutes) * 60 + int(secs)


def read_log(path):
    """Every pin-access run in one OpenROAD log, in the order of the log."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    entries = []
    index = 0
    while index < len(lines):
        if lines[index] != START:
            index += 1
            continue
        start = index
        counts = {}

        # Read the counts up to the end of this run
        index += 1
        while index < len(lines) and lines[index] != END:
            if lines[index] == START:
                raise ReportError(f"{path}:{index + 1}: pin access starts again before line {start + 1} completed")
            for key, pattern in COUNTS.items():
                match = pattern.fullmatch(lines[index])
                if match:
                    counts[key] = int(match.group(1))
            index += 1
        if index == len(lines):
            raise ReportError(f"{path}:{start + 1}: pin access never completes")
        missing = [pattern.pattern for key, pattern in COUNTS.items() if key not in counts]
        if missing:
            raise ReportError(f"{path}:{start + 1}: no line {missing} in the pin-access run")

        # Take the time line, which must follow the end line at once
        index += 1
        while index < len(lines) and not lines[index]:
            index += 1
        match = TIME.match(lines[index]) if index < len(lines) else None
        if not match:
            raise ReportError(f"{path}:{index + 1}: no DRT-0267 time line after '{END}'")
        where = f"{path}:{index + 1}"
        entries.append(PinAccess(line=index + 1, cpu=seconds(*match.group(1, 2, 3), where),
                                 elapsed=seconds(*match.group(4, 5, 6), where), **counts))
        index += 1
    if not entries:
        raise ReportError(f"{path}: no line '{START}'")
    return entries


def read_violations(path):
    """Router violations left after the last iteration, and the line that gives them."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    if ROUTED not in lines:
        raise ReportError(f"{path}: no line '{ROUTED}'")
    end = len(lines) - lines[::-1].index(ROUTED)
    last = None
    for number, line in enumerate(lines[:end], 1):
        if line.startswith("[INFO DRT-0199]"):
            match = VIOLATIONS.fullmatch(line)
            if not match:
                raise ReportError(f"{path}:{number}: cannot read the violation count: {line}")
            last = (number, int(match.group(1)))
    if last is None:
        raise ReportError(f"{path}: no violation count before '{ROUTED}'")
    return last


def read_markers(path):
    """DRC markers of a KLayout report database, counted by rule."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a KLayout report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database with items")
    rules = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category or not category.strip("'"):
            raise ReportError(f"{path}: a marker has no rule")
        rules[category.strip("'")] += 1
    return rules


def read_number(path, what):
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    if not text.isdigit():
        raise ReportError(f"{path}: {text!r} is no {what}")
    return int(text)


def read_inputs(run):
    """Sources of the copied views, the commit of the tree and its uncommitted changes in lef, tessera and tech."""
    folder = Path(run) / "inputs"
    try:
        sources = (folder / "sources").read_text().split()
        commit = (folder / "commit").read_text().strip()
        changes = (folder / "changes").read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}: {error.strerror}") from None
    if len(sources) != 2:
        raise ReportError(f"{folder / 'sources'}: expected the LEF and the GDS folder, found {sources}")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise ReportError(f"{folder / 'commit'}: {commit!r} is no commit")
    paths = []
    for line in changes:
        match = re.fullmatch(r"[ MADRCU?!]{2} (\S.*)", line)
        if not match:
            raise ReportError(f"{folder / 'changes'}: cannot read {line!r}")
        paths.append(match.group(1))
    return sources, commit, paths


def report(run):
    """Lines of the report, and the elapsed and cpu seconds of pin access in each stage."""
    (lef, gds), commit, changes = read_inputs(run)
    lines = [f"inputs: {lef} and the GDS in {gds}",
             f"tree: commit {commit[:7]}, uncommitted changes: {', '.join(changes) if changes else 'none'}"]
    totals = {}
    for stage, name in STAGES:
        entries = read_log(Path(run) / LOGS / name)
        for entry in entries:
            lines.append(f"{name}:{entry.line}: {stage} pin access {entry.elapsed} s elapsed, {entry.cpu} s cpu, "
                         f"{entry.unique} unique instances, {entry.no_access} pins without access point")
        totals[stage] = (sum(entry.elapsed for entry in entries), sum(entry.cpu for entry in entries))
    line, violations = read_violations(Path(run) / LOGS / "5_2_route.log")
    lines.append(f"5_2_route.log:{line}: {violations} router violations after the last iteration")
    rules = read_markers(Path(run) / REPORTS / "6_drc.lyrdb")
    listed = ", ".join(f"{rule} {count}" for rule, count in sorted(rules.items()))
    lines.append(f"6_drc.lyrdb: {sum(rules.values())} markers of the platform's KLayout DRC deck"
                 + (f" ({listed})" if listed else ""))
    for stage, (elapsed, cpu) in totals.items():
        lines.append(f"{stage} pin access: {elapsed} s elapsed, {cpu} s cpu")
    lines.append(f"whole probe run: {read_number(Path(run) / 'run_seconds', 'whole number of seconds')} s elapsed")
    return lines, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the pin-access time of the probe's routing logs")
    parser.add_argument("run", help="run folder of the probe (WORK_HOME of its ORFS run)")
    args = parser.parse_args(argv)
    try:
        lines, _ = report(args.run)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
