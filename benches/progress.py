#!/usr/bin/env python3
# ==============================================================================
# progress.py            a sign-off command with its benches' progress lines
# ==============================================================================
"""Usage: progress.py OUT -- COMMAND...

Runs COMMAND and, while it runs, prints each new line of every bench log
(OUT/spec/BENCH/CORNER/command.log) as it is written, led by the bench and
corner. Exits with COMMAND's status.
"""

import glob
import os
import subprocess
import sys
import time

POLL = 2.0      # s between looks at the logs


def new_lines(path, offsets, pending):
    """Whole lines added to path since the last look. A log that shrank was started again."""
    try:
        with open(path, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            size = handle.tell()
            if size < offsets.get(path, 0):
                offsets[path], pending[path] = 0, b""
            handle.seek(offsets.get(path, 0))
            text = pending.get(path, b"") + handle.read()
            offsets[path] = size
    except FileNotFoundError:
        return []
    *lines, pending[path] = text.split(b"\n")
    return [line.decode(errors="replace") for line in lines]


def show(out, offsets, pending):
    for path in sorted(glob.glob(os.path.join(out, "spec", "*", "*", "command.log"))):
        corner = os.path.basename(os.path.dirname(path))
        bench = os.path.basename(os.path.dirname(os.path.dirname(path)))
        for line in new_lines(path, offsets, pending):
            print(f"[{bench} {corner}] {line}", flush=True)


def main(arguments):
    if len(arguments) < 3 or arguments[1] != "--":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out, command = arguments[0], arguments[2:]
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        print(f"progress.py: {command[0]}: {error}", file=sys.stderr)
        return 127
    offsets, pending = {}, {}
    while process.poll() is None:
        show(out, offsets, pending)
        time.sleep(POLL)
    show(out, offsets, pending)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
