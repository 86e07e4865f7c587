import json
import sys
from pathlib import Path

import numpy as np
import pytest

from kakrx import logic_bench, plot_training, train
from kakrx.model.parameters import ParameterError
from kakrx.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"
TYPICAL = ROOT / "tests" / "cases" / "plant" / "typical.json"


def results_xml(path, cases):
    """A cocotb results file; cases maps a test name to None (pass), a failure message or 'skipped'."""
    lines = ['<testsuites name="results">', '<testsuite name="all" package="all">']
    for name, outcome in cases.items():
        lines.append(f'<testcase name="{name}" classname="bench_x" time="0.1">')
        if outcome == "skipped":
            lines.append('<skipped message="Test was skipped" />')
        elif outcome is not None:
            lines.append(f'<failure message="{outcome}" />')
        lines.append("</testcase>")
    lines += ["</testsuite>", "</testsuites>"]
    path.write_text("\n".join(lines) + "\n")
    return path


def record_lines(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


# sources and modules

def test_package_compiles_first():
    found = logic_bench.sources()
    assert found[0].name == "kakrx_logic_package.sv"
    assert {path.name for path in found} == {path.name for path in (ROOT / "rtl").glob("*.sv")}


def test_every_case_module_runs_and_reset_comes_first():
    assert sorted(logic_bench.MODULES) == sorted(path.stem for path in CASES.glob("bench_*.py"))
    assert logic_bench.MODULES[0] == "bench_reset"


# results and records

def test_outcomes_read_passes_and_failures(tmp_path):
    path = results_xml(tmp_path / "results.xml", {"first": None, "second": "AssertionError: tap 0"})
    assert logic_bench.outcomes(path) == {"first": (True, ""), "second": (False, "AssertionError: tap 0")}


def test_skipped_missing_empty_or_garbled_results_raise(tmp_path):
    with pytest.raises(logic_bench.LogicBenchError, match="skipped"):
        logic_bench.outcomes(results_xml(tmp_path / "skipped.xml", {"first": None, "second": "skipped"}))
    with pytest.raises(logic_bench.LogicBenchError, match="no results"):
        logic_bench.outcomes(tmp_path / "missing.xml")
    with pytest.raises(logic_bench.LogicBenchError, match="no tests"):
        logic_bench.outcomes(results_xml(tmp_path / "empty.xml", {}))
    (tmp_path / "garbled.xml").write_text("<testsuites><testcase name=")
    with pytest.raises(logic_bench.LogicBenchError, match="unreadable"):
        logic_bench.outcomes(tmp_path / "garbled.xml")


def test_cases_join_results_and_records(tmp_path):
    xml = results_xml(tmp_path / "results.xml", {"reset_outputs": None, "train_typical": "AssertionError: tap 0"})
    records = record_lines(tmp_path / "records.jsonl", [
        {"case": "reset_outputs", "passed": True, "summary": "known", "figures": {"reset_unknown": 0}},
        {"case": "train_typical", "passed": False, "summary": "AssertionError: tap 0 against optimum 15"},
    ])
    found = logic_bench.cases(xml, records)
    assert [(case.name, case.passed) for case in found] == [("reset_outputs", True), ("train_typical", False)]
    assert found[1].summary == "AssertionError: tap 0 against optimum 15"
    lines = logic_bench.report(found)
    assert lines[-3:] == ["failures = 1", "cases = 2", "reset_unknown = 0"]
    assert "failed cases: train_typical" in lines
    assert lines[1].split()[:3] == ["case", "train_typical", "FAIL"]


def test_a_case_without_its_record_or_result_raises(tmp_path):
    xml = results_xml(tmp_path / "results.xml", {"reset_outputs": None, "train_typical": None})
    records = record_lines(tmp_path / "records.jsonl", [{"case": "reset_outputs", "passed": True}])
    with pytest.raises(logic_bench.LogicBenchError, match="train_typical"):
        logic_bench.cases(xml, records)
    with pytest.raises(logic_bench.LogicBenchError, match="no records"):
        logic_bench.cases(xml, tmp_path / "missing.jsonl")
    (tmp_path / "garbled.jsonl").write_text('{"case": "reset_outputs"}\nnot json\n')
    with pytest.raises(logic_bench.LogicBenchError, match=":2:"):
        logic_bench.records(tmp_path / "garbled.jsonl")


def test_unknown_outputs_come_from_the_reset_test_alone(tmp_path):
    found = [logic_bench.Case("reset_outputs", False, "word_clock unknown", {"reset_unknown": 2}),
             logic_bench.Case("train_typical", True, "done", {"distance_lsb": {}})]
    assert logic_bench.report(found)[-3:] == ["failures = 1", "cases = 2", "reset_unknown = 2"]
    with pytest.raises(logic_bench.LogicBenchError, match="reset test"):
        logic_bench.report(found[1:])


# training run

def test_distances_in_both_directions():
    optimum = {"tap": 15, "level": 29, "trim_even": 29, "trim_odd": 37, "trim_error": 24}
    codes = {"tap": 14, "level": 31, "trim_even": 29, "trim_odd": 48, "trim_error": 20, "boost": 7}
    assert train.distances(codes, optimum) == {"tap": -1, "level": 2, "trim_even": 0, "trim_odd": 11, "trim_error": -4}


def test_a_failed_training_is_a_result(tmp_path):
    result = train.train(TYPICAL, 3, tmp_path, settings={"settle_limit": 2})
    assert (result["status"], result["state"], result["cause"]) == ("error", "settle", "time_out")
    assert result["codes"]["trim_odd"] == 32 and result["distance_lsb"]["trim_odd"] == 32 - result["optimum"]["trim_odd"]
    assert json.loads((tmp_path / train.RESULT_FILE).read_text())["status"] == "error"


def test_missing_or_garbled_parameter_sets_raise(tmp_path):
    with pytest.raises(ParameterError):
        train.train(tmp_path / "missing.json", 1, tmp_path)
    (tmp_path / "garbled.json").write_text('{"corner": "tt"}')
    with pytest.raises(ParameterError):
        train.train(tmp_path / "garbled.json", 1, tmp_path)


def test_word_trace_samples_codes_and_states():
    result = {"trace": {"time_ns": [-20.0, 12.8], **{name: [32, 40] for name in train.CODE_NAMES}},
              "states": [[6.4, 1], [19.2, 2]]}
    trace = plot_training.word_trace(result)
    assert list(trace.words) == [0, 1, 2, 3, 4]
    assert list(trace.codes["tap"]) == [32, 32, 40, 40, 40]
    assert list(trace.state) == [0, 1, 1, 2, 2]
    with pytest.raises(ValueError):
        plot_training.word_trace({"trace": {"time_ns": []}, "states": []})


# PRBS31 stream of the link case

@pytest.fixture
def link(monkeypatch):
    monkeypatch.syspath_prepend(str(CASES))
    import bench_link

    yield bench_link
    sys.modules.pop("bench_link", None)
    sys.modules.pop("scoreboard", None)


def test_sparse_stream_is_prbs31_with_three_ones_in_one_word(link):
    bits, place = link.prbs31_around_sparse(4, 8)
    assert bits.size == 512
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, bits.size))
    words = bits.reshape(8, 64).sum(axis=1)
    assert words[4] == 3 and words.min() == 3
    assert -36 <= place <= -8


def test_expected_counts_follow_the_fold_phase(link):
    ones = np.ones(96, dtype=np.uint8)
    assert link.expected_counts(ones, 8) == {"boundary": (448, 64), "half": (448, 32)}
    sparse = np.zeros(96, dtype=np.uint8)
    sparse[[3, 40, 50, 70]] = 1
    assert link.expected_counts(sparse, 8) == {"boundary": (448, 3), "half": (512, 4)}


def test_captures_put_the_earliest_bit_in_q0(link):
    bits = np.zeros(64, dtype=np.uint8)
    bits[0] = 1
    bits[63] = 1
    assert link.captures_of(bits) == [(1, 0), (0x80000000, 0)]
    assert link.captures_of(prbs(7, 64, 0x7F)) == link.captures_of(prbs(7, 64, 0x7F))
