"""The ngspice runner's reading of a log."""

import pytest

from orthoband import ngspice

SOURCE_STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_source_stepping_after_failed_gmin_passes():
    ngspice.check_log("case", SOURCE_STEPPED, "case.log")


def test_failed_gmin_with_nothing_after_fails():
    log = SOURCE_STEPPED.replace("Note: Source stepping completed\n", "")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log("case", log, "case.log")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "Warning: source stepping failed"])
def test_failure_lines_fail(line):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log("case", SOURCE_STEPPED + line + "\n", "case.log")
