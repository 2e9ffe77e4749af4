# Operating-point check of a bench run

import sys

from record import check_operating_point, run_folder


def main():
    try:
        folder = run_folder()
        check_operating_point(folder)
    except (OSError, RuntimeError) as error:
        print(f"op_check: error: {error}", file=sys.stderr)
        return 1
    print(f"op_check: {folder.name} started from a converged operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
