"""Block bench runner"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hyarin import spice


def read_table(path):
    """An ngspice wrdata table whose first line names its vectors, keyed in lower case."""
    names = Path(path).read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def run(measure, description=None, options=None, spec=".6g", errors=()):
    """Run a bench from the command line and print its figures as name = value.

    measure takes the parsed options other than --corner as keywords and returns
    the figures, or the figures and whether the block passed. A figure given as
    a string is printed as it is, any other is formatted with spec. The exit
    status is 1 for a failed block and 2 when the bench could not measure it.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold (ignored under signoff)")
    for flag, settings in (options or {}).items():
        parser.add_argument(flag, **settings)
    settings = vars(parser.parse_args())

    # Select the corner unless signoff gave its own header
    corner = settings.pop("corner")
    if corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = corner

    # Measure
    try:
        result = measure(**settings)
    except (spice.SimulationError, ValueError, *errors) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(2)

    # Print the figures
    figures, passed = result if isinstance(result, tuple) else (result, True)
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, str) else format(value, spec)}")
    sys.exit(0 if passed else 1)
