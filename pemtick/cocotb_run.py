import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "pemtick_ctrl"


def rtl_sources():
    """The package first, then every module of the controller; the d_cosim and ngspice wrappers stay out."""
    package = RTL / "pemtick_pkg.sv"
    if not package.is_file() or not (RTL / f"{TOP}.sv").is_file():
        raise FileNotFoundError(f"the controller's RTL is missing under {RTL}")
    modules = sorted(path for path in RTL.glob("pemtick_*.sv")
                     if path != package and not path.stem.endswith(("_cosim", "_spice")))
    return [package] + modules


def main(arguments):
    if len(arguments) < 4:
        print("usage: cocotb_run.py TEST_MODULE PARAMETERS RESULTS BUILD_DIR [TESTCASE...]", file=sys.stderr)
        return 2
    test_module, parameters, results, build_dir, *testcases = arguments
    build_dir = Path(build_dir).resolve()
    results = Path(results).resolve()
    results.unlink(missing_ok=True)
    results.parent.mkdir(parents=True, exist_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1fs"),
                 build_args=["-g2012"], always=True, log_file=build_dir / "build.log")
    xml = build_dir / "results.xml"
    runner.test(test_module=test_module, hdl_toplevel=TOP, testcase=testcases or None, build_dir=build_dir,
                test_dir=build_dir, results_xml=str(xml), timescale=("1ns", "1fs"),
                extra_env={"PEMTICK_PARAMETERS": str(Path(parameters).resolve()), "PEMTICK_RESULTS": str(results),
                           "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))})
    if not results.is_file():
        print(f"the tests wrote no results to {results}", file=sys.stderr)
        return 1
    json.loads(results.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
