# run.log.cmd (a deck) or command.log.cmd (a bench's command) is written as a run starts and its log
# until it ends, so their modification times give the run's wall time, which is its CPU time while
# every run has a core and one thread; a command's own ngspice runs are inside its time
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RunError(Exception):
    pass


STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(start):
    end = start.with_suffix("")
    if not end.is_file():
        raise RunError(f"{start.parent}: the run wrote no {end.name}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise RunError(f"{start.parent}: {end.name} is older than {start.name}")
    return seconds


def inside_a_command(start, top):
    return any((folder / "command.log.cmd").is_file()
               for folder in start.parent.parents if top in folder.parents)


def bench_seconds(top):
    top = Path(top)
    if not top.is_dir():
        raise RunError(f"{top}: no such folder")
    found = defaultdict(list)
    for start in sorted(path for name in STARTS for path in top.rglob(name)):
        if inside_a_command(start, top):
            continue
        bench = start.relative_to(top).parts[0]
        found[bench].append(run_seconds(start))
    if not found:
        raise RunError(f"{top}: no run folders")
    return dict(found)


def table(found):
    rows = [("Bench", "Runs", "Seconds a run", "Sum")]
    for bench, seconds in sorted(found.items(), key=lambda item: -sum(item[1])):
        rows.append((bench, str(len(seconds)), f"{min(seconds):.0f} to {max(seconds):.0f}",
                     f"{sum(seconds):.0f}"))
    total = sum(sum(seconds) for seconds in found.values())
    rows.append(("total", str(sum(len(seconds) for seconds in found.values())), "", f"{total:.0f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def main():
    parser = argparse.ArgumentParser(description="seconds a run of each bench of a sign-off run")
    parser.add_argument("folder", nargs="+", help="a run's spec folder, e.g. build/signoff/neesa/spec")
    arguments = parser.parse_args()
    try:
        for folder in arguments.folder:
            print(f"{folder}\n{table(bench_seconds(folder))}\n")
    except RunError as error:
        sys.exit(f"runtimes: {error}")


if __name__ == "__main__":
    main()
