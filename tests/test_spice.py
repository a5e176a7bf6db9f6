# ==============================================================================
# test_spice.py          ngspice log reading and failure detection
# ==============================================================================
import pytest

from measure import spice
from measure.waveform import MeasurementError


def test_values_reads_each_name_once():
    log = "up_0.35 = 1.5e-04\nnoise line\nr1 = 13800\n"
    assert spice.values(log, ["up_0.35", "r1"]) == {"up_0.35": 1.5e-4, "r1": 13800.0}


def test_values_missing_name_fails():
    with pytest.raises(MeasurementError):
        spice.values("r1 = 13800\n", ["r1", "up_0.6"])


def test_values_printed_twice_fails():
    with pytest.raises(MeasurementError):
        spice.values("r1 = 1\nr1 = 2\n", ["r1"])


def test_values_garbled_number_is_not_read():
    with pytest.raises(MeasurementError):
        spice.values("r1 = 1.3e4k\n", ["r1"])


def test_failing_deck_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    deck = "* broken deck\nr1 1 0 1k\nv1 1 0 nosuchvalue(\n.control\ntran 1n 2n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(str(tmp_path), "broken", deck, str(header), 1)


def test_passing_deck_gives_statistics(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    deck = ("* divider\nv1 1 0 1\nr1 1 2 1k\nr2 2 0 1k\n.control\ntran 1n 10n\n"
            "rusage all\n.endc\n.end\n")
    result = spice.run(str(tmp_path), "divider", deck, str(header), 1)
    assert result["points"] > 0 and result["seconds"] >= 0
