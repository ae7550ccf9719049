# ==============================================================================
# cli.py                       shared command-line plumbing
# ==============================================================================

import argparse
import sys

from .errors import MeasError


def parser(doc):
    """Parser whose usage is the first docstring line, the rest its help."""
    usage, _, description = doc.strip().partition("\n")
    return argparse.ArgumentParser(
        usage=usage, description=description.strip(),
        formatter_class=argparse.RawDescriptionHelpFormatter)


def run(parser, measure, argv=None):
    """Print the figures as name = number, exit status 1 on a failure."""
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
