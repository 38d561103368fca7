#!/usr/bin/env python3
import ast
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_MODULE = ROOT / "pemtick" / "cocotb_cases.py"
PARAMETERS = ROOT / "tests" / "cases" / "typical_parameters.json"
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


def case_names(source):
    """Names of the async functions decorated with @case or @shared_case."""
    tree = ast.parse(Path(source).read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(isinstance(decorator, ast.Name) and decorator.id in ("case", "shared_case")
                    for decorator in node.decorator_list)]


def case_lines(names, results):
    """One line a case; a case that left no result failed."""
    lines, failures = [], 0
    for name in names:
        verdict = results.get(f"case:{name}")
        if verdict is None:
            verdict = "FAIL left no result"
        if not isinstance(verdict, str) or not (verdict == "pass" or verdict.startswith("FAIL")):
            verdict = f"FAIL unreadable result {verdict!r}"
        failures += verdict != "pass"
        lines.append(f"case {name}: {verdict}")
    return lines, failures


def unknown_outputs(log):
    found = UNKNOWN.findall(log)
    if len(found) != 1:
        raise ValueError(f"the reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(arguments):
    parameters = Path(arguments[0]).resolve() if arguments else PARAMETERS
    if not parameters.is_file():
        print(f"no parameter file {parameters}")
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    status = 0

    # cocotb cases around the model
    python = str(VENV_PYTHON) if VENV_PYTHON.is_file() else sys.executable
    names = case_names(CASES_MODULE)
    results_path = work / "cases.json"
    results_path.unlink(missing_ok=True)
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    with open(work / "cases.log", "w") as log:
        finished = subprocess.run([python, "-m", "pemtick.cocotb_run", "pemtick.cocotb_cases", str(parameters),
                                   str(results_path), str(work / "sim")], cwd=ROOT, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
    results = {}
    if finished.returncode != 0 or not results_path.is_file():
        print(f"the cocotb bench did not run (status {finished.returncode}); see {work / 'cases.log'}")
        status = 1
    else:
        results = json.loads(results_path.read_text())
    lines, failures = case_lines(names, results)
    for line in lines:
        print(line)

    # reset test in Icarus
    reset = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset"], capture_output=True, text=True)
    (work / "reset.log").write_text(reset.stdout + reset.stderr)
    unknown = None
    if reset.returncode != 0:
        print(f"the reset test did not run (status {reset.returncode}); see {work / 'reset.log'}")
        status = 1
    else:
        try:
            unknown = unknown_outputs(reset.stdout)
        except ValueError as error:
            print(error)
            status = 1

    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {children_cpu() / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
