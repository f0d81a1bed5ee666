# Checker errors


class InputError(Exception):
    """A missing or garbled input, reported as FAIL input."""


class SimulationError(Exception):
    """ngspice could not be run or its output could not be read."""
