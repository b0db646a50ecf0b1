import re
import subprocess
import sys
import time
from pathlib import Path

# signoff reads every "name = value" line of a command's output as a figure and stops on a line that
# starts with an error word, so progress lines start with a word and a colon
LINE = re.compile(r"[a-z][a-z ]*: \S.*")
FIGURE = re.compile(r"\s*[A-Za-z_]\w*\s*=")
ALARM = re.compile(r"error|fatal|abort|too small|no such|unable", re.I)
POLL_SECONDS = 2


def line(topic, text):
    """One progress line, refused if signoff could read it as a figure or a failure."""
    found = f"{topic}: {text}"
    if not LINE.fullmatch(found) or FIGURE.match(found) or ALARM.search(found) or "\n" in found:
        raise ValueError(f"not a progress line: {found!r}")
    return found


def say(topic, text):
    print(line(topic, text), flush=True)


def record_line(text, index, count):
    """The progress line of one conversion from its record line (time in ns, code, decisions)."""
    fields = text.split()
    if len(fields) != 3 or not re.fullmatch(r"\d+(\.\d+)?", fields[0]) or not fields[1].isdigit() \
            or not re.fullmatch(r"[01]{12}", fields[2]):
        raise ValueError(f"unreadable conversion record line: {text.strip()}")
    return f"{index} of {count} recorded at {float(fields[0]) / 1000:.2f} us, code {int(fields[1])}, decisions {fields[2]}"


class RecordWatch:
    """Says each conversion that the logic records while ngspice runs, with ngspice's CPU seconds so far."""

    def __init__(self, path, count):
        self.path, self.count, self.seen = Path(path), count, 0

    def __call__(self, seconds):
        if not self.path.exists():
            return
        lines = self.path.read_text().split("\n")[:-1]
        for text in lines[self.seen:]:
            self.seen += 1
            cpu = "" if seconds != seconds else f", {seconds:.0f} CPU s into the deck"
            say("conversion", record_line(text, self.seen, self.count) + cpu)


def follow(log, command):
    """Run command and show the lines that its bench writes to log while it runs, then its own output."""
    log = Path(log)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    shown = 0
    while True:
        try:
            output, _ = process.communicate(timeout=POLL_SECONDS)
            finished = True
        except subprocess.TimeoutExpired:
            finished = False
        if log.exists():
            lines = log.read_text(errors="replace").split("\n")
            complete = lines if finished and lines[-1] else lines[:-1]
            for text in complete[shown:]:
                print(text, flush=True)
            shown = max(shown, len(complete))
        if finished:
            break
    print(output, end="", flush=True)
    return process.returncode


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: python3 -m majra.progress LOG COMMAND...", file=sys.stderr)
        sys.exit(2)
    sys.exit(follow(sys.argv[1], sys.argv[2:]))
