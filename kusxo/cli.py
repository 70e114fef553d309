"""Common entry of the figure-printing commands."""

import sys


def run(name, parse, figures, errors, argv=None):
    """Print the figures as name = value lines, or exit non-zero with the reason."""
    args = parse(argv)
    try:
        lines = figures(args)
    except errors as error:
        sys.exit(f"{name}: {error}")
    print("\n".join(lines))
