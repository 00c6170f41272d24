"""Simulation time of each bench in a signoff run, from its run folders.

Run as `python3 -m cairn_shaper.timing build/signoff/NAME [...]`; the runs of
several folders are added up by bench. A run's time is
taken from its deck being written to its log being last written, so it holds
the ngspice run and the post script. A command bench's run is taken from its
command line being written to its log being last written.
"""

import sys
from pathlib import Path


def bench_times(folder):
    times = {}
    for run_deck in sorted(Path(folder).glob("spec/*/*/run.sp")):
        run = run_deck.parent
        logs = [path for path in (run / "post.log", run / "run.log") if path.is_file()]
        if not logs:
            continue
        end = max(path.stat().st_mtime for path in logs)
        times.setdefault(run.parent.name, []).append(max(0.0, end - run_deck.stat().st_mtime))

    # a command bench writes its command line first and its log last
    for command in sorted(Path(folder).glob("spec/*/*/command.log.cmd")):
        log = command.with_name("command.log")
        if log.is_file():
            times.setdefault(command.parent.parent.name, []).append(max(0.0, log.stat().st_mtime - command.stat().st_mtime))
    return times


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m cairn_shaper.timing build/signoff/NAME [...]", file=sys.stderr)
        return 2
    times = {}
    for folder in argv:
        for bench, runs in bench_times(folder).items():
            times.setdefault(bench, []).extend(runs)
    if not times:
        print(f"no bench runs under {' '.join(argv)}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench, runs in sorted(times.items(), key=lambda item: -sum(item[1])):
        print(f"{bench:<14} {len(runs):>5} {max(runs):>10.1f} {sum(runs):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
