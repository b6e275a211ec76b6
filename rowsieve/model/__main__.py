# ------------------------------------------------------------------------
# __main__.py  command benches of the model
# ------------------------------------------------------------------------

import sys

USAGE = "usage: python3 -m rowsieve.model access|failure, or tailcheck [options]"


def main(arguments):
    if not arguments or arguments[0] not in ("access", "failure", "tailcheck"):
        sys.exit(USAGE)
    if arguments[0] == "tailcheck":
        from rowsieve.model import tailcheck
        return tailcheck.main(arguments[1:])
    if len(arguments) != 1:
        sys.exit(USAGE)
    from rowsieve.model import bench
    try:
        bench.main(arguments[0])
    except Exception as error:
        print(f"{arguments[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
