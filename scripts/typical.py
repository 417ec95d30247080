import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rajah_hush.toml"
CORNER = "tt"
ROW = re.compile(r"(?m)^row (\S+), (met|missed|not measured)\b")
FOLDER = re.compile(r"(?m)runs in (\S+)\s*$")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")
LOGS = ("run.log", "post.log", "command.log")


def judge(printed, status):
    """(rows missed, why the bench could not run or None) from what signoff sim printed and its exit status.
    signoff sim exits 1 for a missed row as well as for a failed run, so its rows decide."""
    rows = ROW.findall(printed)
    missed = [name for name, verdict in rows if verdict == "missed"]
    unmeasured = [name for name, verdict in rows if verdict == "not measured"]
    if unmeasured:
        return missed, "rows not measured: " + ", ".join(unmeasured)
    if "gave no value" in printed:
        return missed, "a run gave no value"
    if not rows:
        return missed, f"no row was judged and signoff exited {status}"
    if status not in (0, 1) or (status == 1 and not missed):
        return missed, f"signoff exited {status} with no row missed"
    return missed, None


def figures(printed, bench):
    """Every 'name = number' line of the bench's logs at the corner, a line for each code block."""
    found = FOLDER.search(printed)
    if not found:
        return []
    lines, words = [], []
    for log in LOGS:
        path = ROOT / found.group(1) / bench / CORNER / log
        if not path.is_file():
            continue
        for name, text in FIGURE.findall(path.read_text()):
            try:
                value = float(text)
            except ValueError:
                continue
            if name == "code" and words:
                lines.append(" ".join(words))
                words = []
            words.append(f"{name}={value:.5g}")
    if words:
        lines.append(" ".join(words))
    return [wrapped for line in lines for wrapped in textwrap.wrap(line, 110, subsequent_indent="    ")]


def simulate(bench, samples):
    """What signoff sim printed for the bench at the corner with this many mismatch samples, and its exit status."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.stdout + done.stderr, done.returncode


def main(arguments):
    samples = 0
    if arguments[:1] == ["--samples"] and len(arguments) > 1 and arguments[1].isdigit():
        samples, arguments = int(arguments[1]), arguments[2:]
    benches = arguments
    if not benches or any(bench.startswith("-") for bench in benches):
        raise SystemExit("usage: python3 scripts/typical.py [--samples N] BENCH ...")

    # Each bench runs one ngspice at a time, so the benches run side by side, one a core
    workers = min(len(benches), len(os.sched_getaffinity(0)))
    missed, failed = {}, {}
    with ThreadPoolExecutor(workers) as pool:
        for bench, (printed, status) in zip(benches, pool.map(simulate, benches, [samples] * len(benches))):
            print(f"# {bench.upper()} AT {CORNER.upper()}")
            print(printed.rstrip())
            every = figures(printed, bench)
            if every:
                print("every figure:")
                print("\n".join(f"  {line}" for line in every))
            print(flush=True)
            missed[bench], reason = judge(printed, status)
            if reason:
                failed[bench] = reason

    # SUMMARY
    rows = [f"{row} ({bench})" for bench, names in missed.items() for row in names]
    print(f"Rows missed at {CORNER}: {', '.join(rows) if rows else 'none'}")
    for bench, reason in failed.items():
        print(f"Bench {bench} failed: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
