#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_minutes(folder):
    """Minutes of each deck run (run.log) and command bench run (command.log) under folder, from the command file
    written at its start and the log's last write."""
    runs = {}
    logs = sorted([*Path(folder).rglob("run.log"), *Path(folder).rglob("command.log")])
    # A fault's own log spans the bench runs below it, so only the innermost logs are counted.
    folders = {log.parent for log in logs}
    logs = [log for log in logs if not any(log.parent in other.parents for other in folders)]
    for log in logs:
        command = log.with_name(log.name + ".cmd")
        if not command.exists():
            raise TimesError(f"{log}: no {command.name} beside it, so the run's start is unknown")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimesError(f"{log}: written before its command file")
        runs[str(log.parent.relative_to(folder))] = seconds / 60
    if not runs:
        raise TimesError(f"{folder}: no bench run logs")
    return runs


def main():
    parser = argparse.ArgumentParser(description="bench run times of a signoff run")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--longest", type=int, default=12)
    arguments = parser.parse_args()
    try:
        runs = {}
        for folder in arguments.folders:
            runs.update({f"{folder.name}/{name}": minutes for name, minutes in run_minutes(folder).items()})
    except (OSError, TimesError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    for name, minutes in sorted(runs.items(), key=lambda item: -item[1])[:arguments.longest]:
        print(f"  {minutes:6.1f} min  {name}")
    print(f"bench runs: {len(runs)}, {sum(runs.values()):.1f} min in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
