# ==============================================================================
# test_progress.py       bench progress lines of the make targets
# ==============================================================================
import sys

import progress

# writes two lines to one log, then a part line, then rewrites the log shorter
WRITER = """
import os, sys, time
log = os.path.join(sys.argv[1], "spec", "osc", "typ", "command.log")
os.makedirs(os.path.dirname(log))
with open(log, "w") as handle:
    handle.write("bands\\n  osc_b0_v350: 4.35 GHz\\n  osc_b1")
time.sleep(0.3)
with open(log, "a") as handle:
    handle.write("_v350: 4.29 GHz\\n")
time.sleep(0.3)
with open(log, "w") as handle:
    handle.write("again\\n")
sys.exit(3)
"""


def test_lines_come_with_their_bench_and_the_command_status(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(progress, "POLL", 0.1)
    status = progress.main([str(tmp_path), "--", sys.executable, "-c", WRITER, str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 3
    assert lines[:3] == ["[osc typ] bands", "[osc typ]   osc_b0_v350: 4.35 GHz",
                         "[osc typ]   osc_b1_v350: 4.29 GHz"]
    assert lines[-1] == "[osc typ] again"


def test_a_missing_command_or_separator_fails(tmp_path, capsys):
    assert progress.main([str(tmp_path), "--", str(tmp_path / "nothing")]) == 127
    assert progress.main([str(tmp_path), "signoff"]) == 2
