"""Control logic bench around the model."""
import os
import re
import sys
from pathlib import Path

from icemargin import icarus
from icemargin.logic_flow import FlowError, synthesise

ROOT = Path(__file__).resolve().parent.parent
BENCH = "logic_bench"
MODEL_TOP = "icemargin_model"


class BenchError(RuntimeError):
    pass


def work_folder():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("run this bench through signoff: SIGNOFF_DIR is not set")
    return Path(work)


def run_bench(work, bench):
    """Synthesise the RTL here, compile it with the model and the testbench, and run it."""
    print(f"synthesising rtl/icemargin_control.sv into {work}", flush=True)
    try:
        netlist = synthesise(work)
    except FlowError as error:
        raise BenchError(f"synthesis failed: {error}") from error
    sources = [netlist, icarus.MODEL_SOURCE, ROOT / "benches" / f"{bench}.sv"]
    compiled = work / f"{bench}.vvp"
    print(f"compiling {bench} with the kit's cell models", flush=True)
    icarus.compile_sources(sources, compiled, include_dirs=[icarus.MODEL_FOLDER], top=bench,
                           log=work / f"{bench}_compile.log")
    print(f"running {bench}", flush=True)
    return icarus.run(compiled, cwd=work, log=work / f"{bench}.log")


def count_failures(text):
    """Failure lines of the testbench, once it has reached its end."""
    if not re.search(r"^logic bench done$", text, re.M):
        raise BenchError("the logic bench stopped before its end")
    checks = re.search(r"^checked (\d+) reads and (\d+) holds$", text, re.M)
    if checks is None or int(checks.group(1)) == 0 or int(checks.group(2)) == 0:
        raise BenchError("the logic bench made no checks")
    return re.findall(r"^fail: .*$", text, re.M), int(checks.group(1)), int(checks.group(2))


def main():
    try:
        work = work_folder()
        text = run_bench(work, BENCH)
        failures, reads, holds = count_failures(text)
    except (BenchError, icarus.IcarusError) as error:
        print(f"{BENCH} failed: {error}", file=sys.stderr, flush=True)
        return 1
    for line in re.findall(r"^case: .*$", text, re.M):
        print(line, flush=True)
    for line in failures:
        print(line, flush=True)
    print(f"checked {reads} reads and {holds} holds", flush=True)
    print(f"failures = {len(failures)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
