# ==============================================================================
# bench_results.py       case records of the logic bench and their summary
# ==============================================================================
import dataclasses
import json
import math
import re
import xml.etree.ElementTree as ElementTree

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ResultError(Exception):
    """A record or results file that cannot be read."""


class CaseStopped(Exception):
    """A check that the rest of the case depends on failed."""


# ------------------------------------------------------------------------------
# Case records, one JSON line a case
# ------------------------------------------------------------------------------

class Outcome:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return bool(condition)

    def require(self, condition, message):
        if not self.check(condition, message):
            raise CaseStopped(message)

    def figure(self, name, value):
        if value is not None:
            self.figures[name] = round(float(value), 6) + 0.0


def write_record(path, case, failures, figures, error=None):
    record = {"case": case, "passed": not failures and error is None,
              "failures": list(failures), "figures": dict(figures), "error": error}
    with open(path, "a") as handle:
        handle.write(json.dumps(record) + "\n")


def _checked(record, line_number):
    where = f"record line {line_number}"
    if not isinstance(record, dict):
        raise ResultError(f"{where} is not an object")
    if set(record) != {"case", "passed", "failures", "figures", "error"}:
        raise ResultError(f"{where} has fields {sorted(record)}")
    case = record["case"]
    if not isinstance(case, str) or not NAME.match(case):
        raise ResultError(f"{where} names no valid case")
    if not isinstance(record["passed"], bool):
        raise ResultError(f"{where}: passed is not true or false")
    failures = record["failures"]
    if not isinstance(failures, list) or not all(isinstance(item, str) for item in failures):
        raise ResultError(f"{where}: failures is not a list of messages")
    if record["passed"] != (not failures and record["error"] is None):
        raise ResultError(f"{where}: passed disagrees with its failures")
    if record["error"] is not None and not isinstance(record["error"], str):
        raise ResultError(f"{where}: error is not a message")
    figures = record["figures"]
    if not isinstance(figures, dict):
        raise ResultError(f"{where}: figures is not an object")
    for name, value in figures.items():
        if not NAME.match(name):
            raise ResultError(f"{where}: bad figure name {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ResultError(f"{where}: figure {name} is not a finite number")
    return record


def read_records(path):
    """Records by case name; a garbled line or a case recorded twice is an error."""
    records = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResultError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except ValueError as error:
            raise ResultError(f"record line {number} is not JSON: {error}") from error
        record = _checked(record, number)
        if record["case"] in records:
            raise ResultError(f"case {record['case']} is recorded twice")
        records[record["case"]] = record
    return records


# ------------------------------------------------------------------------------
# cocotb verdicts
# ------------------------------------------------------------------------------

def read_verdicts(path):
    """Pass (True) or fail (False) of every test in a cocotb results.xml."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ResultError(f"{path}: {error}") from error
    verdicts = {}
    for test in root.iter("testcase"):
        name = test.get("name")
        if not name:
            raise ResultError(f"{path}: a testcase has no name")
        failed = test.find("failure") is not None or test.find("error") is not None
        verdicts[name] = verdicts.get(name, True) and not failed
    return verdicts


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Summary:
    failed:   list
    broken:   list
    figures:  dict
    messages: list
    unknown_outputs: object


def summarise(expected, records, verdicts):
    """Failures, figures and unknown outputs over the expected cases.

    A case without a record or a verdict, or whose record and verdict disagree,
    fails. A case whose record carries an error could not be run at all.
    """
    failed, broken, messages, figures = [], [], [], {}
    for case in expected:
        record = records.get(case)
        verdict = verdicts.get(case)
        if record is None or verdict is None:
            failed.append(case)
            broken.append(case)
            messages.append(f"{case}: not run ({'no record' if record is None else 'no verdict'})")
            figures[f"case_{case}"] = 0
            continue
        if record["error"] is not None:
            broken.append(case)
            messages.append(f"{case}: error: {record['error']}")
        passed = record["passed"] and verdict
        if not passed:
            failed.append(case)
            for failure in record["failures"]:
                messages.append(f"{case}: {failure}")
            if record["passed"] and not verdict:
                messages.append(f"{case}: cocotb reports a failure that the record does not")
        figures[f"case_{case}"] = 1 if passed else 0
        for name, value in record["figures"].items():
            figures[f"{case}_{name}"] = value

    for case in sorted(set(records) - set(expected)):
        broken.append(case)
        messages.append(f"{case}: recorded but not expected")

    reset = records.get("reset")
    unknown = None
    if reset is not None and reset["error"] is None and "unknown_outputs" in reset["figures"]:
        unknown = int(reset["figures"]["unknown_outputs"])
    return Summary(failed=failed, broken=broken, figures=figures, messages=messages,
                   unknown_outputs=unknown)
