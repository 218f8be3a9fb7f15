"""Long runs outside CI: what ran from which commit, and the table they write into doc/."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table-only", action="store_true",
                        help="rewrite the table from the last run's folder")
    parser.add_argument("-j", default="2", help="cores for signoff sim")
    return parser.parse_args()


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def stamped_run(command, out):
    """Runs command from the project root and leaves out/run.txt with the commit,
    the start time and the command."""
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)

    # signoff empties the folder, so the stamp is written after it
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.txt").write_text(f"{commit}{' with local changes' if dirty else ''}, "
                                 f"started {started}\n{' '.join(command)}\n")


def last_run(out):
    """(stamp, command) of the last stamped run in out."""
    path = out / "run.txt"
    if not path.is_file():
        sys.exit("no run to tabulate: run without --table-only first")
    lines = path.read_text().splitlines() + [""]
    return lines[0].strip(), lines[1].strip()


def write_table(doc, begin, end, body):
    """Replaces what lies between the markers begin and end in doc with body."""
    text = doc.read_text()
    if begin not in text or end not in text:
        sys.exit(f"{doc} has no table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    doc.write_text(f"{head}{begin}\n{body}\n{end}{tail}")
