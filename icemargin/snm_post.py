"""Butterfly SNM posts."""
import os
import sys

from icemargin.snm import SnmError, read_snm_mv


def post(argv, figure, name):
    """Print the SNM of the run folder given, or of SIGNOFF_DIR, as the figure named."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 1
    try:
        value = read_snm_mv(folder)
    except SnmError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value:.3f}")
    return 0


def main(argv):
    return post(argv, "read_snm_mv", "snm_post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
