"""What a command bench takes from the signoff run that starts it."""

import os

from reveille.waveform import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so this is not a signoff run")
    return value
