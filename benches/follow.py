#!/usr/bin/env python3
"""Follow a bench while signoff simulates it"""

import subprocess
import sys
import time
from pathlib import Path

POLL = 2.0
LOGS = ("command.log", "run.log")


def say(text):
    print(f"make: {text}", flush=True)


def output_folder(arguments):
    if "--out" not in arguments or arguments.index("--out") + 1 >= len(arguments):
        raise SystemExit("make: follow.py needs the --out folder of the signoff command")
    return Path(arguments[arguments.index("--out") + 1])


def new_lines(folder, offsets):
    """Lines added to the bench logs under the folder since the last call."""
    lines = []
    for path in sorted(folder.glob("spec/*/*/*")):
        if path.name not in LOGS:
            continue
        with open(path, "rb") as log:
            log.seek(offsets.get(path, 0))
            text = log.read()
        # Keep a partial last line for the next call
        complete = text[:text.rfind(b"\n") + 1]
        offsets[path] = offsets.get(path, 0) + len(complete)
        lines += complete.decode(errors="replace").splitlines()
    return lines


def main():
    command = sys.argv[1:]
    folder = output_folder(command)
    record = folder.parent / f"{folder.name}.signoff.txt"
    folder.parent.mkdir(parents=True, exist_ok=True)
    say(" ".join(command))
    started = time.monotonic()
    offsets = {}

    # Show the bench's own log while signoff runs it
    with open(record, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(POLL)
            for line in new_lines(folder, offsets):
                print(line, flush=True)
    for line in new_lines(folder, offsets):
        print(line, flush=True)

    # Print what signoff made of it
    print(record.read_text(errors="replace"), end="", flush=True)
    say(f"{command[1] if len(command) > 1 else 'signoff'} ended with exit {process.returncode} after "
        f"{(time.monotonic() - started) / 60:.1f} min")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
