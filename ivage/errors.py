class IvageError(Exception):
    """A stage failed; the message says why."""


class SimulationError(IvageError):
    pass
