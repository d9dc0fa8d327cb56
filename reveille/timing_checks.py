"""Pass or fail of one access from its waveforms: levels, quiet nets, and events against a reference."""

import math
from dataclasses import dataclass, field

import numpy as np

from reveille.waveform import MeasureError, first_crossing, value_at

# an event may come this share later than at a setup of a full half cycle
PUSH_OUT = 0.05


@dataclass(frozen=True)
class Settles:
    """The node lies on the given side of VDD/2 at one time."""
    node: str
    high: bool
    when: float


@dataclass(frozen=True)
class Quiet:
    """The node stays on the given side of VDD/2 through a window, so it neither glitches nor flips."""
    node: str
    high: bool
    start: float
    stop: float


@dataclass(frozen=True)
class Steady:
    """The node stays on the side of VDD/2 where the window finds it, whichever that is."""
    node: str
    start: float
    stop: float


@dataclass(frozen=True)
class Event:
    """The node crosses VDD/2 in one direction within a window, timed from the clock edge."""
    key: str
    node: str
    rising: bool
    start: float
    stop: float


@dataclass
class Verdict:
    passed: bool
    reasons: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)


def window(time, value, start, stop):
    """The samples inside a window, with the values at both ends interpolated."""
    if not stop > start:
        raise MeasureError(f"empty window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = value[(time > start) & (time < stop)]
    return np.concatenate(([value_at(time, value, start)], inside, [value_at(time, value, stop)]))


def side(high):
    return "high" if high else "low"


def evaluate(checks, signals, vdd, clock, reference=None, share=PUSH_OUT):
    """Every check on one access; with a reference, each event's delay is held to it."""
    time = signals["time"]
    half = vdd / 2
    verdict = Verdict(True)
    for check in checks:
        if check.node not in signals:
            raise MeasureError(f"no vector {check.node} in the table")
        value = signals[check.node]
        if isinstance(check, Settles):
            level = value_at(time, value, check.when)
            if (level > half) != check.high:
                verdict.reasons.append(f"{check.node} is {level:.3f} V at {check.when * 1e9:.3f} ns, "
                                       f"{side(check.high)} expected")
        elif isinstance(check, Quiet):
            span = window(time, value, check.start, check.stop)
            worst = span.min() if check.high else span.max()
            if (worst > half) != check.high:
                verdict.reasons.append(f"{check.node} reaches {worst:.3f} V between {check.start * 1e9:.3f} "
                                       f"and {check.stop * 1e9:.3f} ns, {side(check.high)} expected")
        elif isinstance(check, Steady):
            span = window(time, value, check.start, check.stop)
            if (span.min() > half) != (span.max() > half):
                verdict.reasons.append(f"{check.node} crosses VDD/2 between {check.start * 1e9:.3f} "
                                       f"and {check.stop * 1e9:.3f} ns")
        elif isinstance(check, Event):
            when = first_crossing(time, value, half, check.rising, check.start, check.stop)
            if math.isnan(when):
                verdict.reasons.append(f"{check.node} does not {'rise' if check.rising else 'fall'} between "
                                       f"{check.start * 1e9:.3f} and {check.stop * 1e9:.3f} ns")
                continue
            delay = when - clock
            verdict.delays[check.key] = delay
            if reference is not None:
                if check.key not in reference:
                    raise MeasureError(f"the reference has no delay for {check.key}")
                allowed = reference[check.key] * (1 + share)
                if delay > allowed:
                    verdict.reasons.append(f"{check.key} comes {delay * 1e9:.4f} ns after the clock, "
                                           f"more than {allowed * 1e9:.4f} ns")
        else:
            raise MeasureError(f"unknown check {check!r}")
    verdict.passed = not verdict.reasons
    return verdict
