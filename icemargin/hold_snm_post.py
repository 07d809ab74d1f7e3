"""Hold SNM post for the sleep_hold_snm bench."""
import os
import sys

from icemargin.snm import SnmError, read_snm_mv


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hold_snm_post: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 1
    try:
        value = read_snm_mv(folder)
    except SnmError as error:
        print(f"hold_snm_post: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
