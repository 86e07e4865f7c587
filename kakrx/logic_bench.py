"""Logic bench: the cocotb cases of tests/logic around kakrx_logic, on Icarus.

Run by the sign-off command as bench logic (no corners). It builds in $SIGNOFF_DIR, or in a
temporary folder when run by hand, and prints figures as "name = number".
"""

import json
import os
import resource
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"
TOP = "kakrx_logic"
RECORDS = "records.jsonl"
RESULTS = "results.xml"

# cocotb runs the modules in this order, so the reset test sees the simulator's first reset
MODULES = ["bench_reset", "bench_training", "bench_word_path", "bench_failures", "bench_link", "bench_time_outs"]


class LogicBenchError(RuntimeError):
    """The logic could not be built or simulated, or its results could not be read."""


@dataclass
class Case:
    name: str
    passed: bool
    summary: str
    figures: dict


def sources():
    """Every rtl/*.sv, the package that the others import first."""
    package = ROOT / "rtl" / "kakrx_logic_package.sv"
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    if not found or not package.is_file():
        raise LogicBenchError("rtl/ holds no logic sources or no kakrx_logic_package.sv")
    return [package] + found


def runner(build_dir):
    from cocotb_tools.runner import get_runner

    sim = get_runner("icarus")
    sim.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
              timescale=("1ps", "1ps"), log_file=Path(build_dir) / "build.log")
    return sim


def build(folder):
    """Compile the logic with Icarus into folder/sim_build; raises LogicBenchError on failure."""
    build_dir = Path(folder) / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        return runner(build_dir)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        log = build_dir / "build.log"
        tail = log.read_text().strip().splitlines()[-5:] if log.is_file() else []
        raise LogicBenchError("Icarus build failed: " + " | ".join(tail or [str(error)])) from None


def simulate(sim, folder, modules, environment=None):
    """Run the cocotb modules in one simulation; returns the results file."""
    folder = Path(folder).resolve()
    for name in (RECORDS, RESULTS):
        (folder / name).unlink(missing_ok=True)
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # pytest's assertion rewriting is kept to the case modules; on every imported module it
    # cost about 4 CPU s a simulation
    env = {"KAKRX_RECORDS": str(folder / RECORDS), "COCOTB_REWRITE_ASSERTION_FILES": "bench_*.py",
           "COCOTB_RANDOM_SEED": "1"} | (environment or {})
    # Under pytest the runner judges the results itself and exits on a failed case, which
    # here is a result to report, so it is run as from the command line.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        sim.test(test_module=modules, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                 results_xml=str(folder / RESULTS), log_file=folder / "sim.log", extra_env=env)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"the simulation stopped ({error}); see {folder / 'sim.log'}") from None
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    return folder / RESULTS


def outcomes(results_file):
    """{test name: (passed, message)} from cocotb's results file."""
    path = Path(results_file)
    if not path.is_file():
        raise LogicBenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"unreadable results file {path}: {error}") from None
    found = {}
    for test in tree.iter("testcase"):
        name = test.get("name")
        if not name:
            raise LogicBenchError(f"{path} holds a test without a name")
        if test.find("skipped") is not None:
            raise LogicBenchError(f"test {name} was skipped")
        failure = test.find("failure")
        if failure is None:
            failure = test.find("error")
        message = "" if failure is None else (failure.get("message") or failure.text or "failed").strip()
        found[name] = (failure is None, message)
    if not found:
        raise LogicBenchError(f"{path} holds no tests")
    return found


def records(path):
    """{case name: record} from the lines the cases wrote."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"the cases wrote no records ({path})")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name = record["case"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise LogicBenchError(f"{path}:{number}: not a case record") from None
        found[name] = record
    return found


def cases(results_file, records_file):
    """Cases in run order, each judged by cocotb; a case without both a result and a record is an error."""
    tests = outcomes(results_file)
    written = records(records_file)
    missing = sorted(set(tests) ^ set(written))
    if missing:
        raise LogicBenchError(f"cases without both a result and a record: {', '.join(missing)}")
    found = []
    for name, (passed, message) in tests.items():
        record = written[name]
        summary = record.get("summary", "")
        if not passed and (record.get("passed") or not summary):
            summary = message.splitlines()[0] if message else "failed"
        found.append(Case(name, passed, summary, record.get("figures", {})))
    return found


def reset_unknown(found):
    counts = [case.figures["reset_unknown"] for case in found if "reset_unknown" in case.figures]
    if len(counts) != 1 or not isinstance(counts[0], int):
        raise LogicBenchError("the reset test gave no count of unknown outputs")
    return counts[0]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(found):
    width = max(len(case.name) for case in found)
    lines = [f"case {case.name:<{width}}  {'pass' if case.passed else 'FAIL'}  {case.summary}" for case in found]
    failed = [case.name for case in found if not case.passed]
    if failed:
        lines.append("failed cases: " + ", ".join(failed))
    lines += [f"failures = {len(failed)}", f"cases = {len(found)}", f"reset_unknown = {reset_unknown(found)}"]
    return lines


def run(folder, modules=MODULES):
    sim = build(folder)
    results_file = simulate(sim, folder, modules)
    return cases(results_file, Path(folder) / RECORDS)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        found = run(Path(folder) / "logic")
    else:
        with tempfile.TemporaryDirectory(prefix="kakrx-logic-") as work:
            found = run(Path(work))
    for line in report(found):
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
