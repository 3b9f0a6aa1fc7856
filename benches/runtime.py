"""ngspice cpu time of a sign-off run, bench by bench, from the logs in its run folders.

python3 -m benches.runtime FOLDER... finds every ngspice log below each FOLDER/spec/BENCH/RUN
and prints, for each bench, its runs and the cpu time that each ngspice process wrote beside its
log (cputime.txt, from benches/cputime.sh), then the total. A log without that time is counted
and named, because its run crashed or was cut short.
"""

import collections
import re
import sys
from pathlib import Path

TIME = re.compile(r"^ngspice cpu time \(s\) = *([0-9.eE+-]+)\s*$", re.M)
NGSPICE = re.compile(r"^Circuit: ", re.M)


class Usage:
    def __init__(self):
        self.runs = collections.Counter()
        self.seconds = collections.Counter()
        self.untimed = collections.defaultdict(list)


def log_seconds(text):
    """The time that an ngspice log reports last, None where it reports none."""
    times = TIME.findall(text)
    return float(times[-1]) if times else None


def collect(folders):
    usage = Usage()
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise FileNotFoundError(f"no run folders in {spec}")
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            bench = run.parent.name
            usage.runs[bench] += 1
            for log in sorted(run.rglob("*.log")):
                text = log.read_text(errors="replace")
                if not NGSPICE.search(text):
                    continue
                record = log.parent / "cputime.txt"
                seconds = log_seconds(record.read_text()) if record.is_file() else None
                if seconds is None:
                    usage.untimed[bench].append(str(log))
                else:
                    usage.seconds[bench] += seconds
    return usage


def report(usage):
    lines = [f"{'bench':12s} {'runs':>5s} {'cpu s':>10s}"]
    for bench in sorted(usage.runs):
        lines.append(f"{bench:12s} {usage.runs[bench]:5d} {usage.seconds[bench]:10.0f}")
    total = sum(usage.seconds.values())
    lines.append(f"{'total':12s} {sum(usage.runs.values()):5d} {total:10.0f}  ({total / 3600:.2f} h)")
    for bench, logs in sorted(usage.untimed.items()):
        lines.append(f"{bench}: {len(logs)} ngspice logs report no time, first {logs[0]}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m benches.runtime FOLDER...", file=sys.stderr)
        return 2
    try:
        usage = collect(argv[1:])
    except FileNotFoundError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(report(usage))
    return 1 if usage.untimed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
