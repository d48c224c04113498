import os
import sys

from .netlist import NetlistError
from .power import MeasureError
from .raw import RawError


class PostError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PostError(f"{name} is not set")
    return value


def report(name, run):
    """Print a post script's figures as "name = value", or its error on stderr with exit 1."""
    try:
        results = run()
    except (PostError, RawError, MeasureError, NetlistError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0
