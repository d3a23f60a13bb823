import sys


def run(main, name, errors):
    """Runs a command bench's main and exits non-zero with the reason when one of errors is raised."""
    try:
        main()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
