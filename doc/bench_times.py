"""Run time of each sign-off bench"""

import argparse
import sys
from pathlib import Path


class TimesError(RuntimeError):
    """A sign-off folder whose runs cannot be timed."""


def run_seconds(deck):
    """Seconds from the writing of an ngspice deck to the last line of its log."""
    log = deck.with_name("run.log")
    if not log.exists():
        raise TimesError(f"{deck}: no run.log beside the deck")
    return log.stat().st_mtime - deck.stat().st_mtime


def bench_times(spec):
    """Number of ngspice runs and their summed seconds, for each bench folder under spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec}: no sign-off spec folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        decks = sorted(bench.rglob("run.sp"))
        if decks:
            times[bench.name] = (len(decks), sum(run_seconds(deck) for deck in decks))
    if not times:
        raise TimesError(f"{spec}: no ngspice run in any bench folder")
    return times


def table(times):
    lines = ["| Bench | ngspice runs | Run time (s) | Share |", "|---|---|---|---|"]
    total = sum(seconds for _, seconds in times.values())
    for name, (count, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {count} | {seconds:.0f} | {seconds / total * 100:.1f}% |")
    lines.append(f"| all | {sum(count for count, _ in times.values())} | {total:.0f} | 100% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summed ngspice run time of each bench of a sign-off run.")
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/chibiq/spec")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec)
    except (TimesError, OSError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
