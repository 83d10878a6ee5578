"""Builds kowlane_ctrl in Icarus and runs the logic cases through cocotb's runner."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
TOP = "kowlane_ctrl"
CASES = (
    "registers",
    "normal_lock_tt",
    "normal_lock_ss_hot",
    "normal_lock_ff_cold",
    "band_step",
    "unreachable_band",
    "clamp_505",
    "clamp_512",
    "feedback_lead",
    "drift",
    "supply_ramp",
    "reference_loss",
    "temperature_cold_to_hot",
    "temperature_hot_to_cold",
    "band_override",
    "bringup",
    "bringup_other_band",
)
CORNERS = ("tt", "ss_hot", "ff_cold")
RESET_RUNS = ("reset_undriven", "reset_zero")
BRINGUP_FLAGS = ["-O2", "-fPIC", "-shared", "-Wall", "-Wextra"]


class ResultsError(Exception):
    pass


def rtl_sources(rtl_dir=ROOT / "rtl"):
    """The RTL files, packages first."""
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not files:
        raise FileNotFoundError(f"no SystemVerilog files in {rtl_dir}")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def build_bringup(output, source_dir=ROOT / "sw"):
    """Compiles the C bring-up into a shared library for ctypes."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    source = Path(source_dir) / "bringup.c"
    command = ["gcc", *BRINGUP_FLAGS, f"-I{source_dir}", "-o", str(output), str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"gcc failed:\n{result.stderr}")
    return output


def build(workdir, sources=None, top=TOP):
    """Compiles the RTL with Icarus. Returns the runner, raises on a build error."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    runner = get_runner("icarus")
    log = workdir / "build.log"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=rtl_sources() if sources is None else sources, hdl_toplevel=top,
                     build_dir=workdir / "sim_build", timescale=("1ps", "1ps"), always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"RTL build failed ({error}), see {log}") from None
    return runner


def parse_results(path, expected):
    """Pass or fail of each expected case from a cocotb results file.

    A case missing from the file, skipped or without a verdict counts as failed.
    A missing or unreadable file raises ResultsError.
    """
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results file {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} is not valid XML: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"results file {path} has no test suites")

    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"results file {path} has a test case without a name")
        bad = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        found[name] = found.get(name, True) and not bad
    return {name: found.get(name, False) for name in expected}


def cases_present(path, expected):
    """How many of the expected cases have a verdict, passed or failed, in a results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError):
        return 0
    names = {case.get("name") for case in root.iter("testcase")}
    return sum(1 for name in expected if name in names)


def failure_messages(path):
    """The message of each failed case in a results file, by case name."""
    messages = {}
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError):
        return messages
    for case in root.iter("testcase"):
        for tag in ("failure", "error", "skipped"):
            element = case.find(tag)
            if element is not None:
                text = element.get("message") or (element.text or "").strip()
                messages[case.get("name")] = text.splitlines()[0] if text else tag
                break
    return messages


def _run(runner, workdir, testcases, name, extra_env=None, module="cosim.cases", top=TOP):
    """Runs some cases in one simulation.

    Returns the verdict, figures and failure message of each case, and how many have a verdict.
    """
    workdir = Path(workdir).resolve()
    out = workdir / name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    # numpy's BLAS threads spin between the model's small solves, so the simulation keeps to one
    env = {"KOWLANE_COSIM_OUT": str(out / "figures"), "OPENBLAS_NUM_THREADS": "1",
           "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1", **(extra_env or {})}
    results = out / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=top, testcase=list(testcases),
                    build_dir=workdir / "sim_build", test_dir=out, results_xml=str(results),
                    extra_env=env, log_file=out / "sim.log", seed=1)
    except (RuntimeError, SystemExit):
        pass  # a simulator that stopped early is judged by the results it left

    try:
        verdicts = parse_results(results, testcases)
    except ResultsError as error:
        print(f"logic: {error}", file=sys.stderr)
        verdicts = {case: False for case in testcases}

    figures = {}
    for case in testcases:
        path = out / "figures" / f"{case}.json"
        if path.is_file():
            try:
                figures[case] = json.loads(path.read_text())
            except json.JSONDecodeError:
                figures[case] = None
    return dict(verdicts=verdicts, figures=figures, messages=failure_messages(results),
                present=cases_present(results, testcases))


def _environment(workdir, params, bringup=True):
    # A library that does not build fails only the cases that load it
    library = Path(workdir).resolve() / "sw" / "libbringup.so"
    library.unlink(missing_ok=True)
    if bringup:
        try:
            build_bringup(library)
        except (RuntimeError, OSError) as error:
            print(f"logic: bring-up code did not build: {error}", file=sys.stderr)
    env = {"KOWLANE_BRINGUP_LIB": str(library)}
    for corner, path in (params or {}).items():
        env[f"KOWLANE_COSIM_PARAMS_{corner.upper()}"] = str(Path(path).resolve())
    return env


def run_cases(workdir, cases=None, params=None):
    """Runs the logic cases. Every case that could not run counts as failed.

    params optionally maps a corner (tt, ss_hot, ff_cold) to a LoopParams JSON file.
    """
    cases = list(CASES if cases is None else cases)
    unknown = set(cases) - set(CASES)
    if unknown:
        raise ValueError(f"unknown cases {sorted(unknown)}")
    workdir = Path(workdir).resolve()
    try:
        env = _environment(workdir, params)
        runner = build(workdir)
    except (RuntimeError, FileNotFoundError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return dict(failures=len(cases), cases=0, misses=cases, results={}, figures={},
                    messages={case: str(error) for case in cases}, ran=False)

    run = _run(runner, workdir, cases, "cases", env)
    misses = [case for case in cases if not run["verdicts"][case]]
    return dict(failures=len(misses), cases=run["present"], misses=misses, results=run["verdicts"],
                figures=run["figures"], messages=run["messages"], ran=True)


def lock_time(params_json, workdir):
    """Lock time in seconds from reset release, band search included, with one parameter set."""
    workdir = Path(workdir).resolve()
    env = _environment(workdir, None, bringup=False)
    env["KOWLANE_COSIM_LOCK_PARAMS"] = str(Path(params_json).resolve())
    runner = build(workdir)
    run = _run(runner, workdir, ["lock_custom"], "lock_time", env)
    figure = (run["figures"].get("lock_custom") or {}).get("lock_time_us")
    if not run["verdicts"]["lock_custom"] or figure is None:
        raise RuntimeError(f"no lock within 200 us with {params_json}")
    return figure * 1e-6


def reset_unknowns(workdir, sources=None, top=TOP):
    """Output bits that are X or Z after reset, summed over an unknown and a zero fb and phase_ok.

    Each run starts a fresh simulation, so every flop begins unknown.
    """
    workdir = Path(workdir).resolve()
    runner = build(workdir, sources, top)
    total = 0
    for name in RESET_RUNS:
        run = _run(runner, workdir, [name], name, module="cosim.reset", top=top)
        figure = (run["figures"].get(name) or {}).get("unknown_outputs")
        if not run["verdicts"][name] or figure is None:
            raise RuntimeError(f"reset test {name} did not run")
        total += int(figure)
    return total


def default_workdir():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
