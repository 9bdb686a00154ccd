"""CPU time of each transient run, for each simulated microsecond, from the run folders of a sign-off run."""

import re
import sys
from pathlib import Path

from .post import number


def runs(folder):
    """(bench, point, analysis seconds, simulated seconds, stopped) for each run folder whose log holds ngspice's
    total time. A run that stopped early counts the time it reached."""
    for log in sorted(Path(folder).glob("*/*/run.log")):
        text = log.read_text(errors="replace")
        seconds = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
        deck = log.with_suffix(".sp")
        stop = None
        if deck.exists():
            parameters = {}
            for line in deck.read_text(errors="replace").split("\n"):
                if line.lower().startswith(".param"):
                    for name, word in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line):
                        parameters[name.lower()] = word
                match = re.match(r"(?i)\.tran\s+\S+\s+(\S+)", line)
                if match:
                    word = match[1].strip("{}")
                    stop = number(parameters.get(word.lower(), word))
        stopped = re.search(r"Timestep too small; time = ([\d.eE+-]+)", text)
        if stopped:
            stop = float(stopped[1])
        if seconds and stop:
            yield log.parent.parent.name, log.parent.name, float(seconds[-1]), stop, bool(stopped)


def minutes(paths):
    """(name, CPU-minutes) of each file that GNU time wrote with the format '%U %S'."""
    for path in paths:
        path = Path(path)
        words = path.read_text().split()[-2:] if path.exists() else []
        try:
            user, system = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}: no user and system seconds in it") from None
        yield path.stem.removeprefix("cpu_"), (user + system) / 60


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--minutes"]:
        try:
            found = list(minutes(argv[1:]))
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
        for name, value in found:
            print(f"{name:<12}{value:>8.1f}")
        print(f"{'total':<12}{sum(value for _, value in found):>8.1f}")
        return 0 if found else 1
    folder = argv[0] if argv else "build/signoff/tuprise/spec"
    found = list(runs(folder))
    if not found:
        print(f"no transient run with ngspice's total time under {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<12}{'point':<28}{'cpu s':>10}{'sim us':>9}{'s/us':>9}")
    for bench, point, seconds, stop, stopped in found:
        note = "  stopped early" if stopped else ""
        print(f"{bench:<12}{point:<28}{seconds:>10.1f}{stop * 1e6:>9.2f}{seconds / (stop * 1e6):>9.1f}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
