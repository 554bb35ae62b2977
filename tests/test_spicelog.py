import os
import shutil
import sys

import pytest

from kaupass import spicelog

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SETTLED_DECK = "* deck\n.control\noptran 0 0 0 100n 100u 0\nop\n.endc\n"
PLAIN_DECK = "* deck\n.control\nop\n.endc\n"
STARTED = "Note: Transient op started\n"
FINISHED = "Note: Transient op finished successfully\n"


# METHOD FROM DECK AND LOG
def test_settled_by_transient():
    assert spicelog.operating_point(SETTLED_DECK, STARTED + FINISHED + "v = 1\n") == "transient"


def test_newton():
    assert spicelog.operating_point(PLAIN_DECK, "Note: Starting dynamic gmin stepping\nv = 1\n") == "newton"


def test_fallback_fails():
    with pytest.raises(spicelog.OperatingPointError, match="fallback"):
        spicelog.operating_point(PLAIN_DECK, "source stepping failed\n" + STARTED + FINISHED)


def test_commented_optran_is_not_asked():
    deck = "* deck\n* optran 0 0 0 100n 100u 0\n.control\nop\n.endc\n"
    with pytest.raises(spicelog.OperatingPointError, match="fallback"):
        spicelog.operating_point(deck, STARTED + FINISHED)


def test_failed_transient_fails():
    with pytest.raises(spicelog.OperatingPointError, match="failed"):
        spicelog.operating_point(SETTLED_DECK, STARTED + "Error: Transient op failed, timestep too small\n")


def test_asked_but_never_finished_fails():
    with pytest.raises(spicelog.OperatingPointError, match="no settling"):
        spicelog.operating_point(SETTLED_DECK, STARTED + "v = 1\n")


@pytest.mark.parametrize("deck, log", [("", FINISHED), (SETTLED_DECK, ""), ("  \n", "  \n")])
def test_empty_input_fails(deck, log):
    with pytest.raises(spicelog.OperatingPointError):
        spicelog.operating_point(deck, log)


def test_check_run_reads_folder(tmp_path):
    (tmp_path / "run.sp").write_text(PLAIN_DECK)
    (tmp_path / "run.log").write_text(STARTED + FINISHED)
    with pytest.raises(spicelog.OperatingPointError, match="fallback"):
        spicelog.check_run(str(tmp_path))
    (tmp_path / "run.sp").write_text(SETTLED_DECK)
    assert spicelog.check_run(str(tmp_path)) == "transient"


def test_check_run_missing_log_fails(tmp_path):
    (tmp_path / "run.sp").write_text(SETTLED_DECK)
    with pytest.raises(spicelog.OperatingPointError, match="cannot read"):
        spicelog.check_run(str(tmp_path))


# SETTLED NODES
def point(cm_a=0.906, cm_b=0.906, bn=0.63, vcm=0.9):
    return {"cm_a": cm_a, "cm_b": cm_b, "bn": bn, "vcm": vcm}


def test_settled_returns_worst_error():
    assert spicelog.check_settled(point(cm_a=0.905, cm_b=0.891)) == pytest.approx(-0.009)
    assert spicelog.check_settled(point(cm_a=0.891, cm_b=0.905)) == pytest.approx(-0.009)
    assert spicelog.check_settled(point(cm_a=0.912, cm_b=0.895)) == pytest.approx(0.012)
    assert spicelog.check_settled(point(cm_a=0.934, cm_b=0.933)) == pytest.approx(0.034)


@pytest.mark.parametrize("name, value", [("cm_a", 0.29), ("cm_b", 1.01), ("cm_a", 0.79), ("cm_b", 1.5)])
def test_unsettled_node_fails(name, value):
    with pytest.raises(spicelog.OperatingPointError, match=name):
        spicelog.check_settled(point(**{name: value}))


def test_reference_mismatch_fails():
    reference = point()
    assert spicelog.check_settled(point(bn=0.638), reference) == pytest.approx(0.006)
    with pytest.raises(spicelog.OperatingPointError, match="bn"):
        spicelog.check_settled(point(bn=0.645), reference)
    with pytest.raises(spicelog.OperatingPointError, match="cm_b"):
        spicelog.check_settled(point(cm_b=0.92), reference)


def test_missing_or_nan_value_fails():
    values = point()
    del values["bn"]
    with pytest.raises(spicelog.OperatingPointError, match="bn"):
        spicelog.check_settled(values)
    with pytest.raises(spicelog.OperatingPointError, match="vcm"):
        spicelog.check_settled(point(vcm=float("nan")))


def test_read_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("cm_a = 0.906465\ncm_b = 0.906451\nbn = 0.629956\nvcm = 0.899998\n")
    assert spicelog.read_operating_point(str(path))["bn"] == pytest.approx(0.629956)
    path.write_text("cm_a = 0.906465\ncm_b = 0.906451\nbn = 0.629956\n")
    with pytest.raises(spicelog.OperatingPointError, match="vcm"):
        spicelog.read_operating_point(str(path))
    path.write_text("cm_a = 0.9o6\ncm_b = 0.9\nbn = 0.6\nvcm = 0.9\n")
    with pytest.raises(spicelog.OperatingPointError, match="cannot read"):
        spicelog.read_operating_point(str(path))


# PLANTED NON-CONVERGENT START IN NGSPICE
class Folder:
    def __init__(self, path):
        self.folder = path


@pytest.fixture
def planted(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    path = tmp_path / "fallback_op.sp"
    shutil.copy(os.path.join(CASES, "fallback_op.sp"), path)
    return tmp_path, path


def test_planted_fallback_fails_the_run(planted):
    folder, path = planted
    with pytest.raises(bench.BenchError, match="fallback"):
        bench.run(Folder(str(folder)), str(path))


def test_planted_start_settled_by_transient_passes(planted):
    folder, path = planted
    text = path.read_text().replace(".control\n", ".control\n%s\n" % bench.SETTLE)
    path.write_text(text)
    log = bench.run(Folder(str(folder)), str(path))
    assert "Transient op finished successfully" in log
