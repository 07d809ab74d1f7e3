"""Control logic reset test."""
import re
import sys

from icemargin import icarus
from icemargin.logic_bench import BenchError, run_bench, work_folder

BENCH = "logic_reset"


def count_unknowns(text):
    """Output bits found unknown where the RST_N row needs them known, and levels found wrong."""
    if not re.search(r"^reset test done$", text, re.M):
        raise BenchError("the reset test stopped before its end")
    samples = re.search(r"^checked (\d+) samples$", text, re.M)
    if samples is None or int(samples.group(1)) == 0:
        raise BenchError("the reset test checked no samples")
    unknown = re.findall(r"^unknown: .*$", text, re.M)
    wrong = re.findall(r"^wrong: .*$", text, re.M)
    return unknown, wrong


def main():
    try:
        work = work_folder()
        text = run_bench(work, BENCH)
        unknown, wrong = count_unknowns(text)
    except (BenchError, icarus.IcarusError) as error:
        print(f"{BENCH} failed: {error}", file=sys.stderr, flush=True)
        return 1
    for line in unknown + wrong:
        print(line, flush=True)
    print(f"wrong_levels = {len(wrong)}", flush=True)
    print(f"unknown_outputs = {len(unknown)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
