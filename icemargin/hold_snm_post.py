"""Hold SNM post for the sleep_hold_snm bench."""
import sys

from icemargin.snm_post import post


def main(argv):
    return post(argv, "hold_snm_mv", "hold_snm_post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
