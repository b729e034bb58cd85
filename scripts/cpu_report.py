#!/usr/bin/env python3
"""CPU time of each bench of a signoff run, read back from the CPU lines that its runs print."""
import argparse
import re
import sys
from pathlib import Path

# ngspice ends its progress lines without a newline, so a CPU line can follow one
LINE = re.compile(r"(ngspice|command) cpu:(.*)$", re.MULTILINE)
SECONDS = re.compile(r"^\s*([0-9]+(?:\.[0-9]+)?) s\s*$")
CLOCK = re.compile(r"^([0-9]+)m([0-9]+(?:\.[0-9]+)?)s$")


def run_seconds(text, where):
    """CPU seconds that one run's log prints, or None where it prints none."""
    found = LINE.findall(text)
    if not found:
        return None
    if len(found) > 1:
        raise ValueError(f"{where}: {len(found)} CPU lines, one expected")
    match = SECONDS.match(found[0][1])
    if not match:
        raise ValueError(f"{where}: CPU line not understood: {found[0][1].strip()!r}")
    return float(match.group(1))


def bench_times(folder):
    """{bench label: (seconds read, runs, runs without a CPU line)} for every run under a signoff out folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    benches = {}
    # a deck's run writes run.log, and a command bench's run command.log
    logs = {log.parent: log for log in folder.rglob("run.log")}
    logs.update({log.parent: log for log in folder.rglob("command.log")})
    for run, log in sorted(logs.items()):
        parts = run.relative_to(folder).parts
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        label = " ".join([folder.name, *parts[:-3], parts[-2]])
        seconds = run_seconds(log.read_text(errors="replace"), log)
        total, runs, unread = benches.get(label, (0.0, 0, 0))
        if seconds is None:
            benches[label] = (total, runs + 1, unread + 1)
        else:
            benches[label] = (total + seconds, runs + 1, unread)
    if not benches:
        raise ValueError(f"{folder}: no bench runs found")
    return benches


def shell_seconds(text, own=False):
    """User plus system seconds of the shell's children, and of the shell itself if own, from the times builtin."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise ValueError("times output needs two lines of user and system time")
    total = 0.0
    for word in lines[1] + (lines[0] if own else []):
        match = CLOCK.match(word)
        if not match:
            raise ValueError(f"time not understood: {word!r}")
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def report(folders, times=None):
    lines = []
    grand = 0.0
    unread_benches = 0
    for folder in folders:
        for label, (seconds, runs, unread) in sorted(bench_times(folder).items()):
            if unread == runs:
                lines.append(f"cpu: {label}: not read ({runs} runs print no CPU time)")
                unread_benches += 1
            elif unread:
                lines.append(f"cpu: {label}: at least {seconds / 60:.1f} min ({unread} of {runs} runs print no CPU time)")
                unread_benches += 1
                grand += seconds
            else:
                lines.append(f"cpu: {label}: {seconds / 60:.1f} min over {runs} runs")
                grand += seconds
    note = f", {unread_benches} benches not fully read" if unread_benches else ""
    lines.append(f"cpu: benches together: {grand / 60:.1f} min{note}")
    if times is not None:
        lines.append(f"cpu: whole run: {shell_seconds(times) / 60:.1f} min")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", help="signoff out folders, such as build/signoff/logread")
    parser.add_argument("--times", help="file holding the output of the shell's times builtin")
    parser.add_argument("--command", help="print the CPU line of a command bench from its shell's times output")
    arguments = parser.parse_args()
    try:
        if arguments.command:
            seconds = shell_seconds(Path(arguments.command).read_text(), own=True)
            print(f"command cpu: {seconds:.2f} s")
            return 0
        if not arguments.folders:
            raise ValueError("no out folder named")
        times = Path(arguments.times).read_text() if arguments.times else None
        print(report(arguments.folders, times))
    except (ValueError, OSError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
