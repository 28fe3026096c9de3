# Figure printing for bench scripts

import sys

from .drive_search import SearchError
from .waveform import MeasurementError


def emit(name, measure):
    """Print each figure that measure() returns as 'name = value'; a failed measurement prints none."""
    try:
        figures = measure()
    except (MeasurementError, SearchError) as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0
