"""Failure count of a test run"""

import os
import sys
from contextlib import redirect_stdout
from pathlib import Path

import pytest


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = []

    def pytest_collectreport(self, report):
        if report.failed:
            self.failed.append(report.nodeid)

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.failed.append(report.nodeid)
        elif report.passed and report.when == "call":
            self.passed += 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    tally = Tally()
    folder = os.environ.get("SIGNOFF_DIR")
    log = Path(folder) / "pytest.log" if folder else None
    print(f"count_failures: pytest {' '.join(argv)}" + (f", report in {log}" if log else ""), file=sys.stderr, flush=True)

    # Keep pytest's report out of the run log under signoff, where its assignments would read as figures
    report = open(log, "w") if log else sys.stderr
    with redirect_stdout(report):
        status = pytest.main(["-q", "-p", "no:cacheprovider", *argv], plugins=[tally])
    if log:
        report.close()

    # Failed tests and collection errors are counted; a run that could not start is an error
    counted = (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED, pytest.ExitCode.INTERRUPTED)
    if status not in counted or tally.passed + len(tally.failed) == 0:
        print(f"count_failures: pytest ended with exit code {int(status)} and ran nothing", file=sys.stderr)
        return 2
    for nodeid in tally.failed:
        print(f"count_failures: failed {nodeid}", file=sys.stderr)
    print(f"passed = {tally.passed}")
    print(f"failures = {len(tally.failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
