class MeasurementError(RuntimeError):
    """A figure that cannot be measured from the data given."""


class Undecided(MeasurementError):
    """A comparator trial whose outputs did not part by vdd/2 while latch was high."""


class NotBracketed(MeasurementError):
    """A bisection whose end points do not give opposite decisions."""
