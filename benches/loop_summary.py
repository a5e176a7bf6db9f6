#!/usr/bin/env python3
# ==============================================================================
# loop_summary.py        plain lock, phase error and power of a loop run
# ==============================================================================
"""Print the closing lines of a loop bench run made by signoff sim.

    python3 benches/loop_summary.py build/loop/typ typ

signoff sim exits non-zero while any row of the bench is missed, so make loop
judges the run by the bench's own log instead: the run succeeded only if the
bench printed its figures and its three closing lines. Exit 1 otherwise.
"""

import os
import sys

CLOSING = ("locked", "static phase error", "power")


def closing_lines(log_text, corner):
    """The bench's three closing lines for corner, in order, or None if any is missing."""
    lines = [line.strip() for line in log_text.splitlines()]
    found = []
    for key in CLOSING:
        matches = [line for line in lines if line.startswith(f"{corner}: ")
                   and line[len(corner) + 2:].replace("NOT ", "").startswith(key)]
        if len(matches) != 1:
            return None
        found.append(matches[0])
    if not any(line.startswith("locked = ") for line in lines):
        return None
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, corner = argv[1], argv[2]
    log = os.path.join(folder, "spec", "loop", corner, "command.log")
    if not os.path.isfile(log):
        print(f"loop_summary.py: no loop run at {corner}: {log} is missing", file=sys.stderr)
        return 1
    with open(log) as handle:
        found = closing_lines(handle.read(), corner)
    if found is None:
        print(f"loop_summary.py: the loop run at {corner} failed; see {log}", file=sys.stderr)
        return 1
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
