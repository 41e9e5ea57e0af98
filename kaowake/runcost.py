"""Wall time of each bench run under a sign-off folder, and their sum in core-minutes.

python3 -m kaowake.runcost [FOLDER ...]   (default build/signoff)
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# (file written when the run starts, file written when it ends)
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))
# the model bench's own ngspice runs, several at a time inside one command run
INNER_FILES = ("deck.sp", "deck.log")


class CostError(RuntimeError):
    """A run folder that holds no finished run."""


@dataclass
class Run:
    where: str
    wall: float
    core: float
    inner: int


def span(folder, start_name, end_name):
    start, end = folder / start_name, folder / end_name
    if not start.is_file():
        return None
    if not end.is_file():
        raise CostError(f"{folder}: {start_name} without {end_name}, the run did not finish")
    return end.stat().st_mtime - start.stat().st_mtime


def run_in(folder, root):
    """The run that a folder holds, or None where it holds none."""
    for start_name, end_name in RUN_FILES:
        wall = span(folder, start_name, end_name)
        if wall is not None:
            break
    else:
        return None

    # A command bench that runs ngspice itself counts each of those runs, since they
    # overlap in time: its core time is their sum where that exceeds its wall time.
    inner = [span(deck.parent, *INNER_FILES) for deck in sorted(folder.rglob(INNER_FILES[0]))]
    core = max(wall, sum(inner))
    return Run(str(folder.relative_to(root.parent)), wall, core, len(inner))


def runs_under(root):
    root = Path(root)
    if not root.is_dir():
        raise CostError(f"{root} is not a folder")
    found = []
    for folder in sorted({path.parent for name, _ in RUN_FILES for path in root.rglob(name)}):
        run = run_in(folder, root)
        if run is not None:
            found.append(run)
    if not found:
        raise CostError(f"{root} holds no run folder")
    return found


def bench_of(where):
    """Bench and corner from a run folder's path: .../spec/BENCH/CORNER[/SAMPLE]."""
    parts = where.split("/")
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        rest = parts[index + 1:]
        prefix = "/".join(parts[:index])
        bench = rest[0] if rest else "?"
        corner = "/".join(rest[1:]) or "-"
        return (f"{prefix}:{bench}" if prefix else bench), corner
    return where, "-"


def report(runs, out=None):
    out = out or sys.stdout
    by_bench = {}
    print(f"{'bench':40s} {'corner':32s} {'wall min':>9s} {'core min':>9s}", file=out)
    for run in runs:
        bench, corner = bench_of(run.where)
        inner = f"  ({run.inner} ngspice runs)" if run.inner else ""
        print(f"{bench:40s} {corner:32s} {run.wall / 60:9.1f} {run.core / 60:9.1f}{inner}", file=out)
        count, total = by_bench.get(bench, (0, 0.0))
        by_bench[bench] = (count + 1, total + run.core)

    print(file=out)
    print(f"{'bench':40s} {'runs':>5s} {'core min':>9s}", file=out)
    for bench, (count, total) in sorted(by_bench.items(), key=lambda item: -item[1][1]):
        print(f"{bench:40s} {count:5d} {total / 60:9.1f}", file=out)
    total = sum(run.core for run in runs) / 60
    print(f"total = {total:.1f} core-minutes over {len(runs)} runs", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="*", default=["build/signoff"])
    args = parser.parse_args(argv)
    try:
        report([run for folder in args.folders for run in runs_under(folder)])
    except CostError as error:
        print(f"runcost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
