"""Bisection for the least passing value of a timing figure, over a fixed number of steps."""

from reveille.waveform import MeasureError


class SearchError(MeasureError):
    pass


class Search:
    """The least passing value in (low, high], halving the bracket once per recorded trial.

    Several searches advance in step, one simulation holding a trial of each, so a search hands
    out its next candidate and is told the verdict. A figure is the one measured at the least
    passing candidate, which may differ from the candidate by the drivers' skew."""

    def __init__(self, name, low, high, steps):
        if not high > low or steps < 1:
            raise SearchError(f"{name}: a search needs high above low and at least one step")
        self.name = name
        self.low = low
        self.high = high
        self.steps = steps
        self.trials = []
        self.figure = None
        self.failed_once = False

    def finished(self):
        return len(self.trials) >= self.steps

    def candidate(self):
        if self.finished():
            raise SearchError(f"{self.name}: all {self.steps} steps are taken")
        return (self.low + self.high) / 2

    def record(self, passed, figure):
        value = self.candidate()
        self.trials.append((value, bool(passed), figure))
        if passed:
            self.high = value
            self.figure = figure
        else:
            self.low = value
            self.failed_once = True

    def result(self):
        """The figure, once both ends of the last bracket have been simulated."""
        if not self.finished():
            raise SearchError(f"{self.name}: {len(self.trials)} of {self.steps} steps taken")
        if self.figure is None:
            raise SearchError(f"{self.name}: the search never passes, so the figure lies above "
                              f"{self.high * 1e9:.4g} ns")
        if not self.failed_once:
            raise SearchError(f"{self.name}: the search never fails, so the figure may lie below "
                              f"{self.low * 1e9:.4g} ns")
        return self.figure

    def resolution(self):
        return self.high - self.low

    def trace(self):
        return " ".join(f"{value * 1e9:+.3f}{'P' if passed else 'F'}" for value, passed, _ in self.trials)
