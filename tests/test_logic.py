import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

RESULTS = ROOT / "tests" / "cases" / "cocotb_results.xml"
NAMES = ("reset_case", "search_case", "fine_case", "skipped_case")


def test_verdicts_count_failures_errors_and_skips():
    found = logic.verdicts(RESULTS, NAMES)
    assert found == {"reset_case": True, "search_case": False, "fine_case": False, "skipped_case": False}


def test_verdicts_refuse_a_missing_or_extra_test():
    with pytest.raises(BenchError):
        logic.verdicts(RESULTS, NAMES[:3])
    with pytest.raises(BenchError):
        logic.verdicts(RESULTS, NAMES + ("never_ran",))


def test_verdicts_refuse_a_garbled_or_missing_file(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text(RESULTS.read_text()[:200])
    with pytest.raises(BenchError):
        logic.verdicts(garbled, NAMES)
    with pytest.raises(BenchError):
        logic.verdicts(tmp_path / "none.xml", NAMES)


def test_verdicts_refuse_a_test_reported_twice(tmp_path):
    twice = tmp_path / "results.xml"
    text = RESULTS.read_text()
    line = '    <testcase classname="test_calsearch" name="reset_case" time="0.003"></testcase>\n'
    twice.write_text(text.replace(line, line + line))
    with pytest.raises(BenchError):
        logic.verdicts(twice, NAMES)


def test_unknown_count():
    assert logic.unknown_count("samples = 128\nunknown_outputs = 75\nfinish\n") == 75
    assert logic.unknown_count("unknown_outputs = 0\nsamples = 3\n") == 0
    for garbled in ("samples = 128\n", "samples = 0\nunknown_outputs = 0\n",
                    "samples = 9\nunknown_outputs = 0\nunknown_outputs = 0\n", "samples = 9\nunknown_outputs = x\n"):
        with pytest.raises(BenchError):
            logic.unknown_count(garbled)
